* aac_osc model, detector and filter on a known sine

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10
.param amp=0.8 vcm_at_amp=1.2 vcm_slope=0

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* bias block running, for the setting currents
VPD pd 0 0
Xbias iset pd pdb hold dhold open run 0 comp vdd vdd park park iamp icmp isrc isnk vdd 0 aac_bias
VIAMP vdd iamp 0
VICMP vdd icmp 0
* The precharge latch has two DC solutions, so .ic holds its running state
* through the op of each transient.
.ic v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.pre)=0

* 260 MHz sine of peak differential amplitude amp about the core's common mode at that swing
.param vcm={vcm_at_amp + vcm_slope * (amp - 0.8)}
VT1 t1 0 SIN({vcm} {amp / 2} 260meg 0 0 0)
VT2 t2 0 SIN({vcm} {amp / 2} 260meg 0 0 180)
VCT ct 0 {vcm}

* detector and filter, HOLD low as in regulation
Xdetect t1 t2 ct isrc isnk rect vref v90 pd vdd 0 aac_detect
Xlpf rect vdet 0 aac_lpf
CW_VDET vdet 0 8f

.save v(vdet) v(vref) v(v90) v(xdetect.reps) v(t1) v(t2)

* settle 100 ns, then average over 26 cycles
.control
set num_threads=1
foreach level 0.5 0.6 0.7 0.8 0.9 1.0 1.1
  echo detect_amp = $level
  alterparam amp = $level
  reset
  tran 50p 200n
  let error = v(vdet) - v(vref)
  let setting = v(vref) - v(xdetect.reps)
  let diff = v(t1) - v(t2)
  meas tran error_v avg error from=100n to=200n
  meas tran setting_v avg setting from=100n to=200n
  meas tran drive_pp pp diff from=100n to=200n
  let detect_error_v = error_v
  let detect_setting_v = setting_v
  meas tran vref_v avg v(vref) from=100n to=200n
  let detect_drive_v = drive_pp / 2
  let detect_vref_v = vref_v
  meas tran v90_v avg v(v90) from=100n to=200n
  let detect_v90_v = v90_v
  print detect_error_v detect_setting_v detect_drive_v detect_vref_v detect_v90_v
end
quit
.endc

.end
