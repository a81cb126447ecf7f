* aac_osc settled swing, one mismatch sample

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source
Xtank t1 t2 ct 0 tank

* power-down released at 10 ns, settled by about 0.7 us, READY by about 1.2 us
VPD pdsrc 0 PWL(0 {vdd} 10n {vdd} 10.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

* swing over the last 50 cycles
.save v(t1) v(t2) v(ready) v(pd)
* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p 1.5u 0 60p
.control
set wr_singlescale
set wr_vecnames
run
let diff = v(t1) - v(t2)
let ready = v(ready)
let pd = v(pd)
wrdata mismatch.dat ready pd
meas tran swing_pp pp diff from=1.3077u to=1.5u
let swing_v = swing_pp / 2
print swing_v
quit
.endc

.end
