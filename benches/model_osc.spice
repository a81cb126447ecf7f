* aac_osc model, whole circuit on transistors, settled swing and start-up envelope

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank

* power-down released at 10 ns, as in mismatch.spice
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) v(xdut.xanalog.pdb)
* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p 1.5u 0 60p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let diff = v(t1) - v(t2)
let pdb = v(xdut.xanalog.pdb)
wrdata envelope.dat diff pdb
meas tran swing_pp pp diff from=1.3077u to=1.5u
let osc_swing_v = swing_pp / 2
print osc_swing_v
quit
.endc

.end
