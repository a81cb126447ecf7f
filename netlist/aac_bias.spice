* aac_bias reference, park level and mirrors

.subckt aac_bias ISET PD PDB PARK IAMP ICMP ISRC ISNK VDD VSS

* power-down inverter
XIP PDB PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.6 ps=4.6 $ drives the core switch gate in a few ns
XIN PDB PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ inverter pull-down

* ISET diode and tail replica
XMR DREP ISET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail W/L over 60, so PARK starts the tail near half its Q = 10 current and a Q of 20 tank stays below 1.98 V, W L of 128 um2 for the I_SET mirrors
XMRS ISET VDD DREP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ replica of the core switch, always on

* park level
XRP ISET PARK VSS sky130_fd_pr__res_high_po W=1 L=60 $ 20 kohm, filters the pin into the parked tail gate

* amplifier and comparator bias sinks
XMA SA ISET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=3.2 nf=1 ad=0.93 as=0.93 pd=7 ps=7 $ one fifth of ISET, 2 uA
XMAS IAMP PDB SA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ off in power-down
XMC SC ISET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=3.2 nf=1 ad=0.93 as=0.93 pd=7 ps=7 $ one fifth of ISET, 2 uA
XMCS ICMP PDB SC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ off in power-down

* setting current source line
XMI SI ISET VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches the ISET diode, 10 uA
XMIS ISRC PDB SI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ matches the replica switch
XPD ISRC ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ diode for the detector source, W/L of 10 leaves the NMOS copy saturated at slow_cold, W L of 90 um2
XPU ISRC PDB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ holds the source line off in power-down

* setting current sink line
XPK ISNK ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ copy of the source diode, 10 uA
XND ISNK ISNK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ diode for the detector sink, low saturation voltage, long L against the drain-voltage difference
XNK ISNK PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ holds the sink line off in power-down

.ends aac_bias
