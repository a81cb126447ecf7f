* aac_osc model, blocks on the tank at the regulated tail gate, for the phase-noise estimate

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 vtail_level=0.8

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* bias block running, for the setting currents of the detector and the tank check
VPD pd 0 0
Xbias iset pd pdb hold dhold open run 0 comp vdd vdd park park iamp icmp isrc isnk vdd 0 aac_bias
VIAMP vdd iamp 0
VICMP vdd icmp 0
* The precharge latch has two DC solutions, so .ic holds its running state.
.ic v(xbias.done)={vdd} v(xbias.doneb)=0 v(xbias.pre)=0

* tail gate at the level that holds the regulated swing, from the model
* An ideal source leaves out the amplifier's noise near f0 at the gate, which
* the gate's 1 pF shunts.
VTAIL vtail 0 {vtail_level}

* every block that loads the tank, as in aac_analog: core, detector with its
* filter, and the tank-present check with its sense running
Xtank t1 t2 ct 0 tank
VMEAS vdd vddc 0
Xcore t1 t2 ct vtail vdd vddc 0 aac_core
Xdetect t1 t2 ct isrc isnk rect vref v90 pd vdd 0 aac_detect
Xlpf rect vdet 0 aac_lpf
Xcheck t1 t2 ct isrc vdd pd tok vdd 0 aac_tank
CW_T1 t1 0 20f
CW_T2 t2 0 20f
CW_CT ct 0 15f
CW_VDET vdet 0 8f

* 0.2 pC across the tank starts the oscillation
IKICK t2 t1 PULSE(0 1m 1n 0.1n 0.1n 0.2n 1)

* tank of tank.spice with each half's inductor behind a 1 F capacitor, for the
* noise runs at frozen states: every node is then held by its own source, and the
* capacitors keep the inductors from shorting two held nodes at DC
.subckt tank_frozen T1 T2 CT VSS q={tank_q} cf=2.91p
L1 T1 B1 31.579n
CD1 B1 CT 1
L2 CT B2 31.579n
CD2 B2 T2 1
K12 L1 L2 0.9
CF T1 T2 {cf}
RP T1 T2 {q*2*3.14159265*260e6*120e-9}
CB1 T1 VSS 0.3p
CB2 T2 VSS 0.306p
.ends tank_frozen

* 200 ns settles the swing at Q = 10 within 0.01%; the last 12 ns, three periods, are kept
* at steps of at most 10 ps
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 200n 188n 10p
wrdata state.dat all
quit
.endc

.end
