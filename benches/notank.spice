* aac_osc release with the tank missing or broken

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro.spice
.param vdd=1.8 tank_q=10 broken=0

* broken tank cases
* 0: no tank, board capacitance only
* 1: tank attached at T1 and T2, its centre tap open
* 2: tank attached at T2 and CT, T1 open

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset iset bg 0 iset_source

* tank behind links that the case opens, board capacitance on the pins
.param open_t1={broken == 0 || broken == 2 ? 1 : 0}
.param open_t2={broken == 0 ? 1 : 0}
.param open_ct={broken == 0 || broken == 1 ? 1 : 0}
RL1 t1 k1 {open_t1 ? 1e12 : 1e-3}
RL2 t2 k2 {open_t2 ? 1e12 : 1e-3}
RLCT ct kct {open_ct ? 1e12 : 1e-3}
Xtank k1 k2 kct 0 tank
CB1 t1 0 0.3p
CB2 t2 0 0.306p
CBCT ct 0 0.3p

* released at 50 ns, READY window of 2 us after it
VPD pdsrc 0 PWL(0 {vdd} 50n {vdd} 50.1n 0)
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

.save v(ready) v(vdd) v(xdut.comp) v(t1) v(t2) v(ct) v(xdut.xanalog.tok)
.tran 100p 2.1u 0 200p

* count READY and COMP above half the supply after the release
.control
run
let half = 0.5 * vecmax(v(vdd))
let ready_high = vecmax(v(ready)) gt half
let comp_high = vecmax(v(xdut.comp)) gt half
let t1_end_v = v(t1)[length(v(t1)) - 1]
let t2_end_v = v(t2)[length(v(t2)) - 1]
let ct_end_v = v(ct)[length(v(ct)) - 1]
let tok_end_v = v(xdut.xanalog.tok)[length(v(ct)) - 1]
print ready_high comp_high t1_end_v t2_end_v ct_end_v tok_end_v
quit
.endc

.end
