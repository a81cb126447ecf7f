* aac_osc swing over tank Q, three analog cores side by side

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

* shared supply, one setting source each
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset6 iset6 bg 0 iset_source
Xiset10 iset10 bg 0 iset_source
Xiset20 iset20 bg 0 iset_source

* power-down released at 10 ns
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50

* tanks of Q 6, 10 and 20
Xtank6 a1 a2 act 0 tank q=6
Xtank10 b1 b2 bct 0 tank q=10
Xtank20 c1 c2 cct 0 tank q=20

* Only one co-simulated logic can run in an ngspice process, so the analog
* level is used here and COMP sees the synchroniser input as a capacitor.
Xdut6 a1 a2 act iset6 pd comp6 vdd 0 aac_analog
Xdut10 b1 b2 bct iset10 pd comp10 vdd 0 aac_analog
Xdut20 c1 c2 cct iset20 pd comp20 vdd 0 aac_analog
CCOMP6 comp6 0 2f
CCOMP10 comp10 0 2f
CCOMP20 comp20 0 2f

.save v(a1) v(a2) v(b1) v(b2) v(c1) v(c2)
* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p 1.4u 0 60p

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(a1) - v(a2)
wrdata q6.dat diff
let diff = v(b1) - v(b2)
wrdata q10.dat diff
let diff = v(c1) - v(c2)
wrdata q20.dat diff
quit
.endc

.end
