* Ready comparator with hysteresis

.subckt aac_cmp INP INN OUT IBIAS PD PDB VDD VSS

* bias diode, tail and output load
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ same unit as the amplifier's diode
XMT1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ one diode unit of two, 4 uA of tail for the delay
XMT2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ second diode unit of the tail
XML SHAPE IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ one diode unit, 2 uA pull-up of the second stage

* input pair
XM1 LEFT INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58  $ wide for near weak inversion at 2 uA, which sets the trip for a given load ratio
XM2 RIGHT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 AD=2.9 AS=2.9 PD=20.58 PS=20.58  $ matched to XM1

* load with positive feedback
XM3 LEFT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ diode, short L keeps the latch nodes light
XM4 RIGHT RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ matched to XM3
XM5 LEFT RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=0.5 nf=1 AD=0.64 AS=0.64 PD=4.98 PS=4.98  $ 10% over the diode width sets the hysteresis
XM6 RIGHT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=2.2 L=0.5 nf=1 AD=0.64 AS=0.64 PD=4.98 PS=4.98  $ matched to XM5

* second stage and output buffer
XM7 SHAPE LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ twice the diode, sinks at least 4 uA against the 2 uA pull-up
XI1N DRIVE SHAPE VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 nf=1 AD=0.15 AS=0.15 PD=1.58 PS=1.58  $ L of 0.5 cuts the power-down leakage at fast_hot
XI1P DRIVE SHAPE VDD VDD sky130_fd_pr__pfet_01v8 W=1.5 L=0.5 nf=1 AD=0.44 AS=0.44 PD=3.58 PS=3.58  $ three times the NMOS width for a mid-rail threshold
XI2N OUT DRIVE VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ drives one logic gate input, L of 0.5 for leakage
XI2P OUT DRIVE VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.5 nf=1 AD=0.87 AS=0.87 PD=6.58 PS=6.58  $ three times the NMOS width for a mid-rail threshold

* power-down switches
XMS1 IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ pulls the bias gates to VDD, minimum size
XMS2 LEFT PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ holds XM7 off, minimum size
XMS3 RIGHT PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ keeps the latch in a known state, minimum size
XMS4 SHAPE PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ forces OUT low, minimum size

.ends aac_cmp
