* aac_osc start-up from power-down release

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

* supplies and setting current
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* tank, bare or behind bond wires and pads
.param package=0
Xtank t1 t2 ct 0 packaged_tank pkg={package}

* power-down released at 50 ns, clock from 5 ns
VPD pdsrc 0 PWL(0 {vdd} 50n {vdd} 50.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) v(ready) v(pd) i(VDD) v(xtank.k1) v(xtank.k2)
.save v(xdut.xanalog.vdet) v(xdut.xanalog.vref) v(xdut.xanalog.v90)
.tran 20p 3u
.meas tran supply_a avg i(VDD) from=2.5u to=3u
.meas tran power_mw param='-supply_a*vdd*1000'

.control
set wr_singlescale
set wr_vecnames
run
let diff = v(t1) - v(t2)
let ready = v(ready)
let pd = v(pd)
wrdata startup.dat diff ready pd

* measure the tank's own swing and the 2f ripple over the last 50 cycles
let tank = v(xtank.k1) - v(xtank.k2)
meas tran tank_pp pp tank from=2.808u to=3u
meas tran vdet_pp pp v(xdut.xanalog.vdet) from=2.808u to=3u
meas tran vref_pp pp v(xdut.xanalog.vref) from=2.808u to=3u
meas tran v90_pp pp v(xdut.xanalog.v90) from=2.808u to=3u
let tank_swing_v = tank_pp / 2
let vdet_ripple_mv = vdet_pp * 1000
let vref_ripple_mv = vref_pp * 1000
let v90_ripple_mv = v90_pp * 1000
print tank_swing_v vdet_ripple_mv vref_ripple_mv v90_ripple_mv
quit
.endc

.end
