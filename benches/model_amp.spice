* aac_osc model, error amplifier at the loop's operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10
.param vref_level=0.7 vtail_level=0.8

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
quit
.endc

.end
