* aac_osc envelope after 10% steps of ISET

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}

* reference up 10% at 1 us and back at 2 us, with 1 ps edges so that the
* measurement finds each step between two samples
VBG bg 0 PWL(0 1.2 1u 1.2 1.000001u 1.32 2u 1.32 2.000001u 1.2)
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank

* power-down released at 10 ns, settled well before the first step
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) i(v.xiset.vsense)
* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p 3u 0 60p

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(t1) - v(t2)
let iset = i(v.xiset.vsense)
wrdata step.dat diff iset
quit
.endc

.end
