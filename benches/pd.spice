* aac_osc supply current in power-down, clock running

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include macro_gate.spice
.param vdd=1.8 tank_q=10

VDD vdd 0 {vdd}
VBG bg 0 1.2
Xiset host bg 0 iset_source
VPIN host iset 0
Xtank t1 t2 ct 0 tank

* power-down held with ISET left flowing, 50 MHz clock at the pin
VPD pdsrc 0 {vdd}
RPD pdsrc pd 50
VCLK clksrc 0 PULSE(0 {vdd} 5n 100p 100p 9.9n 20n)
RCLK clksrc clk 50

Xdut t1 t2 ct iset pd clk ready vdd 0 aac_osc
CREADY ready 0 5f

* average over 20 clock cycles after the nodes settle
.save i(VDD) i(VPIN) v(ready)
.tran 100p 1.5u
.meas tran supply_a avg i(VDD) from=1.1u to=1.5u
.meas tran iset_a avg i(VPIN) from=1.1u to=1.5u
.meas tran ready_max_v max v(ready) from=1.1u to=1.5u
.meas tran pd_current_ua param='-supply_a*1e6'
.meas tran pd_iset_ua param='iset_a*1e6'
.meas tran pd_total_ua param='pd_current_ua+pd_iset_ua'

.control
run
quit
.endc

.end
