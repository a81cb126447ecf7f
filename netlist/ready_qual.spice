* Ready qualifier co-simulation view

.subckt ready_qual CLK PD COMP READY VDD VSS

* Bridge pins to the digital domain
* Inputs are sensed against VSS and the output is driven against VSS, so a
* bench whose VSS is not ground still sees the right levels.
abridge_in [%vd(CLK VSS) %vd(PD VSS) %vd(COMP VSS)] [clk_d pd_d comp_d] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Run the RTL in Icarus
acore [clk_d pd_d comp_d] [ready_d] null logic_core
.model logic_core d_cosim simulation="ivlng" sim_args=["$ROOT/build/ready_qual.vvp"] delay=1p

* Drive READY
abridge_out [ready_d] [%vd(READY VSS)] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

.ends ready_qual
