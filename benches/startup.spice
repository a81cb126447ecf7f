* aac_osc start-up from power-down release

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10

* supplies and setting current
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* tank
Xtank t1 t2 ct 0 tank

* power-down released at 50 ns, clock from 5 ns
VPD pdsrc 0 PWL(0 {vdd} 50n {vdd} 50.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) v(ready) v(pd) v(xdut.comp) i(VDD)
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
let comp = v(xdut.comp)
wrdata startup.dat diff ready pd comp
quit
.endc

.end
