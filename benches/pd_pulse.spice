* aac_osc power-down asserted while oscillating, then released again

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

* supplies and setting current
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* tank
Xtank t1 t2 ct 0 tank

* power-down released at 20 ns, asserted at 1.2 us and released at 1.5 us
VPD pdsrc 0 PWL(0 {vdd} 20n {vdd} 20.1n 0 1.2u 0 1.2001u {vdd} 1.5u {vdd} 1.5001u 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) v(ready) v(pd) v(xdut.comp)
* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p 2.8u 0 60p
.meas tran release2 when v(pd)='vdd/2' fall=1 td=1.4u
.meas tran ready2 when v(ready)='vdd/2' rise=1 td=1.5u
.meas tran ready2_us param='(ready2-release2)*1e6'
.meas tran ready_in_pd_v max v(ready) from=1.21u to=1.5u
.meas tran comp_in_pd_v max v(xdut.comp) from=1.25u to=1.5u
.meas tran swing_in_pd_v pp v(t1) from=1.4u to=1.5u

.control
run
let diff = v(t1) - v(t2)
meas tran swing_pp pp diff from=2.6077u to=2.8u
let swing_after_v = swing_pp / 2
print swing_after_v
quit
.endc

.end
