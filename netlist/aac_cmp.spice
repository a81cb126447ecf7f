* Ready comparator with hysteresis

.subckt aac_cmp INP INN OUT IBIAS PD PDB VDD VSS

* bias diode, tail and output load
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ same unit as the amplifier's diode
XMT1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ one diode unit of two, 4 uA of tail for the delay
XMT2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ second diode unit of the tail
XML SHAPE IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ one diode unit, 2 uA pull-up of the second stage

* detector input resistor
* VDET rises faster than V90 when the detector is enabled with the tank still at rest, so
* the comparator sees VDET through one more pole than the loop does. The pole is this
* resistor and the input pair's own gate, which keeps the load on VDET as it was.
XRIF INP INPF VSS sky130_fd_pr__res_high_po W=0.35 L=100 $ 100 kohm, no DC current

* input pair
XM1 LEFT INPF TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 AD=2.9 AS=5.8 PD=21.16 PS=42.32  $ W L of 40 um2 keeps the offset well inside the 19 mV from V90 to VREF, W/L of 10 for near weak inversion at 2 uA
XM2 RIGHT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=20 L=2 nf=2 AD=2.9 AS=5.8 PD=21.16 PS=42.32  $ matched to XM1

* load with positive feedback
XM3 LEFT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ diode, W L of 8 um2 because at 1 um2 the latch's mismatch moved the trip past the 19 mV margin
XM4 RIGHT RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ matched to XM3
XM5 LEFT RIGHT VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=1 AD=1.22 AS=1.22 PD=8.98 PS=8.98  $ 5% over the diode width sets about 7 mV of hysteresis
XM6 RIGHT LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=4.2 L=2 nf=1 AD=1.22 AS=1.22 PD=8.98 PS=8.98  $ matched to XM5

* second stage and output buffer
XM7 SHAPE LEFT VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=2 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ twice the diode, sinks at least 4 uA against the 2 uA pull-up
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
