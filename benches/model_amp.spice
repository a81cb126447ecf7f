* aac_osc model, error amplifier at the loop's operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10
.param vref_level=0.7 vtail_level=0.8 v90_level=0.68

VDD vdd 0 {vdd}

* bias sinks and park level from bench sources
* The precharge latch in aac_bias has two DC solutions, and an op has no .ic,
* so the amplifier takes the 2 uA of its bias sink (one fifth of ISET) from here.
VPD pd 0 0
VON on 0 {vdd}
VPARK park 0 {vtail_level}
IAMP iamp 0 2u
ICMP icmp 0 2u

* amplifier loaded by the core's tail gate, held at vtail_level by a slow servo on INN
* The 1 Gohm, 1 F servo sets the DC point and leaves the AC run open loop.
VREF vref 0 {vref_level}
Xamp vref inn vtail park iamp pd on vdd 0 aac_amp
Xtank t1 t2 ct 0 tank
Xcore t1 t2 ct vtail on vdd 0 aac_core
CW_VTAIL vtail 0 15f
VLEVEL level 0 {vtail_level}
EERROR error 0 vtail level 1
RSERVO error error_slow 1G
CSERVO error_slow 0 1
ESERVO inn_dc vref error_slow 0 1
VINJECT inn inn_dc DC 0 AC 1

* copy with its output held, for the transconductance
Xamp_held vref inn held park icmp pd on vdd 0 aac_amp
VHELD held level 0

* copy with its inputs quiet and a test current at its loaded output, for the output impedance
IZBIAS izbias 0 2u
Xamp_z vref inn_dc zout park izbias pd on vdd 0 aac_amp
Xtank_z z1 z2 zct 0 tank
Xcore_z z1 z2 zct zout on vdd 0 aac_core
CW_VTAIL_Z zout 0 15f
IZTEST 0 zout DC 0 AC 1

* filter driven at RECT and loaded by an amplifier and a comparator input, as in aac_osc
* RECT is an ideal source here, so the followers' output resistance is left out.
IFLOAD ifload 0 2u
ICLOAD icload 0 2u
VRECT rect 0 DC {vref_level} AC 1
Xlpf rect vdet 0 aac_lpf
CW_VDET vdet 0 8f
Xamp_load vref vdet load_out park ifload pd on vdd 0 aac_amp
VLOAD_OUT load_out 0 {vtail_level}
VV90 v90 0 {v90_level}
Xcmp_load vdet v90 comp_load icload pd on vdd 0 aac_cmp
CCOMP_LOAD comp_load 0 2f

.control
set num_threads=1

* input error that holds the output at the tail level
op
let amp_input_error_v = v(vref) - v(inn)
let amp_out_at_zero_v = v(vtail)
print amp_input_error_v

* open-loop gain, transconductance and output capacitance
ac dec 20 10 100meg
let gain = abs(v(vtail))
let gm = abs(i(vheld))
meas ac amp_gain find gain at=10
meas ac amp_gm_s find gm at=10k
meas ac amp_unity_hz when gain=1 fall=1
let amp_cout_f = amp_gm_s / (2 * pi * amp_unity_hz)
print amp_gain amp_gm_s amp_unity_hz amp_cout_f

* complex points for the loop model: output impedance, transconductance and filter
foreach point 10 1e4 1e6 5e6 2e7
  echo ac_point_hz = $point
  let zout_re = real(v(zout))
  let zout_im = imag(v(zout))
  let gm_re = real(-i(vheld))
  let gm_im = imag(-i(vheld))
  let filter_re = real(v(vdet))
  let filter_im = imag(v(vdet))
  meas ac ac_zout_re find zout_re at=$point
  meas ac ac_zout_im find zout_im at=$point
  meas ac ac_gm_re find gm_re at=$point
  meas ac ac_gm_im find gm_im at=$point
  meas ac ac_filter_re find filter_re at=$point
  meas ac ac_filter_im find filter_im at=$point
end

* input-referred noise at 10 kHz, 100 kHz and 1 MHz, where the amplitude loop's noise becomes phase noise
* The bias sink is an ideal source here, so its own noise is left out.
noise v(vtail) vinject dec 1 10k 1meg
setplot noise1
let amp_input_noise_10k_v = inoise_spectrum[0]
let amp_input_noise_v = inoise_spectrum[1]
let amp_input_noise_1m_v = inoise_spectrum[2]
let amp_noise_points = length(inoise_spectrum)
let amp_noise_last_hz = frequency[2]
print amp_input_noise_10k_v amp_input_noise_v amp_input_noise_1m_v amp_noise_points amp_noise_last_hz
quit
.endc

.end
