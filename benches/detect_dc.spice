* aac_osc detector and core at zero swing

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* tank at DC ties T1, T2 and CT together, so the pair carries the tail current
Xtank t1 t2 ct 0 tank
VPD pd 0 0

* tail gate swept to find the Q = 10 regulation current of 0.65 mA
VTAIL vtail 0 0.8
VMEAS vdd vddc 0
Xcore t1 t2 ct vtail pdb vddc 0 aac_core
Xdetect t1 t2 ct isrc isnk rect vref v90 pd vdd 0 aac_detect
Xlpf rect vdet 0 aac_lpf
Xbias iset pd pdb hold dhold open run 0 comp vdd vdd park park iamp icmp isrc isnk vdd 0 aac_bias
VIAMP vdd iamp 0
VICMP vdd icmp 0

* start the precharge latch in its running state, which DC alone leaves open
.nodeset v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.pre)=0

.dc VTAIL 0.5 1.1 0.002
.meas dc vtail_q10_v find v(vtail) when i(VMEAS)=0.65m
.meas dc vcm_zero_v find v(ct) when i(VMEAS)=0.65m
.meas dc reps_zero_v find v(xdetect.reps) when i(VMEAS)=0.65m
.meas dc rect_zero_v find v(rect) when i(VMEAS)=0.65m
.meas dc vdet_offset_mv find par('(v(vdet)-v(xdetect.reps))*1000') when i(VMEAS)=0.65m
.meas dc setting_v find par('v(vref)-v(xdetect.reps)') when i(VMEAS)=0.65m
.meas dc park_v find v(park) at=0.8
.meas dc iset_ua find par('i(v.xiset.vsense)*1e6') at=0.8
.meas dc iamp_ua find par('i(VIAMP)*1e6') at=0.8
.meas dc icmp_ua find par('i(VICMP)*1e6') at=0.8
.meas dc tail_at_park_ma find par('i(VMEAS)*1000') when v(vtail)=v(park)

.control
run
quit
.endc

.end
