* Amplitude loop error amplifier

.subckt aac_amp INP INN OUT PARK IBIAS PD PDB VDD VSS

* bias diode and tail
XMB IBIAS IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ W/L of 2 keeps VSG near 1 V at slow_cold for the bias sink's headroom
XMT1 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ one diode unit of two, 4 uA of tail sets the slew
XMT2 TAIL IBIAS VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ second diode unit of the tail

* input pair
XM1 MIRROR INP TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ W L of 64 um2, the largest swing mismatch term, W/L of 1 keeps gm/Id near 7 for slew
XM2 OUT INN TAIL VDD sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=1 AD=2.32 AS=2.32 PD=16.58 PS=16.58  $ matched to XM1

* mirror load
XM3 MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ W/L of 0.5 and 32 um2 halve the load's share of the swing mismatch, mirror pole near 9 MHz
XM4 OUT MIRROR VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=8 nf=1 AD=1.16 AS=1.16 PD=8.58 PS=8.58  $ matched to XM3

* compensation
XCC ZERO VSS sky130_fd_pr__cap_mim_m3_1 W=37 L=37  $ 2.7 pF, with the tail gate and its 1 pF hold puts the loop crossover near 1.1 MHz at Q = 10 and tt
XRZ OUT ZERO VSS sky130_fd_pr__res_high_po W=1.41 L=50  $ about 12.9 kohm, zero near 4.6 MHz against the mirror pole, holds 61 degrees at Q = 20 with ss devices and low passives
* The precharge charges the compensation through this switch, so that VTAIL does not sag towards a lagging ZERO once the core starts.
XMSZ OUT PD ZERO VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ shorts the zero resistor until the precharge ends, minimum L for the on-resistance

* power-down switches
XMS1 IBIAS PDB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ pulls the bias gate to VDD, minimum size
XMS2 MIRROR PD VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ holds the load gates off so that nothing pulls OUT off PARK
XMS3 OUT PD PARK VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 AD=0.29 AS=0.29 PD=2.58 PS=2.58  $ park switch NMOS half, a few kohm at PARK near 0.85 V
XMS4 OUT PDB PARK VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 AD=0.58 AS=0.58 PD=4.58 PS=4.58  $ park switch PMOS half, twice the NMOS width for equal resistance

.ends aac_amp
