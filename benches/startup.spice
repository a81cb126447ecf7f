* aac_osc start-up from power-down release

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 host=0

* host cases
* 0: ISET left flowing, PD released at 50 ns
* 1: ISET stopped in power-down, PD released at 50 ns and ISET restarted 100 ns later
* 2: released at 50 ns, PD high again from 1 us to 2 us with ISET flowing
.param iset_start={host == 1 ? 150n : -1}
.param pulse={host == 2 ? vdd : 0}
.param tstop={host == 2 ? 3.5u : 2.5u}

* supplies and setting current
VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source start={iset_start}

* tank, bare or behind bond wires and pads
.param package=0
Xtank t1 t2 ct 0 packaged_tank pkg={package}

* power-down and clock from 5 ns
VPD pdsrc 0 PWL(0 {vdd} 50n {vdd} 50.1n 0 1u 0 1.0001u {pulse} 2u {pulse} 2.0001u 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(t1) v(t2) v(ready) v(pd) v(xdut.comp) i(VDD) v(xtank.k1) v(xtank.k2)
.save v(xdut.xanalog.vdet) v(xdut.xanalog.vref) v(xdut.xanalog.v90)
.save v(ct) v(vdd) v(xdut.xanalog.xcore.g1) v(xdut.xanalog.xcore.g2) v(xdut.xanalog.xcore.tail)
.save v(xdut.xanalog.vtail) v(xdut.xanalog.pdb) v(xdut.xanalog.rect)
.save v(xdut.xanalog.xdetect.drect) v(xdut.xanalog.xdetect.drepl) v(xdut.xanalog.xdetect.reps)

* Trapezoidal steps of at most 60 ps keep the tank's phase error near that of
* gear at 30 ps, with half as many points.
.options method=trap
.tran 20p {tstop} 0 60p
.meas tran supply_a avg i(VDD) from={tstop - 0.5u} to={tstop}
.meas tran power_mw param='-supply_a*vdd*1000'

.control
set wr_singlescale
set wr_vecnames
run

* log the CPU time and step counts
rusage time accept rejected traniter

let diff = v(t1) - v(t2)
let ready = v(ready)
let pd = v(pd)
let comp = v(xdut.comp)
let tank = v(xtank.k1) - v(xtank.k2)
wrdata startup.dat diff ready pd comp tank

* write the terminals of the core switch, tail, pair and followers
let g1 = v(xdut.xanalog.xcore.g1)
let g2 = v(xdut.xanalog.xcore.g2)
let tail = v(xdut.xanalog.xcore.tail)
let vtail = v(xdut.xanalog.vtail)
let pdb = v(xdut.xanalog.pdb)
let rect = v(xdut.xanalog.rect)
let drect = v(xdut.xanalog.xdetect.drect)
let drepl = v(xdut.xanalog.xdetect.drepl)
let reps = v(xdut.xanalog.xdetect.reps)
wrdata stress.dat t1 t2 ct vdd g1 g2 tail vtail pdb rect drect drepl reps

* measure the 2f ripple over the last 50 cycles
let t_end = time[length(time) - 1]
let t_from = t_end - 0.192u
meas tran vdet_pp pp v(xdut.xanalog.vdet) from=$&t_from to=$&t_end
meas tran vref_pp pp v(xdut.xanalog.vref) from=$&t_from to=$&t_end
meas tran v90_pp pp v(xdut.xanalog.v90) from=$&t_from to=$&t_end
let vdet_ripple_mv = vdet_pp * 1000
let vref_ripple_mv = vref_pp * 1000
let v90_ripple_mv = v90_pp * 1000
print vdet_ripple_mv vref_ripple_mv v90_ripple_mv
quit
.endc

.end
