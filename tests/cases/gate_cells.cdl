* Two cells of the routed ready qualifier

.SUBCKT ready_qual CLK COMP PD READY VSS VDD
Xclock_gate net2 CLK VSS VSS VDD VDD clock_gated sky130_fd_sc_hd__and2b_1
XREADY$_DFFE_PP0P_ clknet_1_1__leaf_clock_gated _06_ _00_
+ VSS VSS VDD VDD READY sky130_fd_sc_hd__dfrtp_1
.ENDS ready_qual
