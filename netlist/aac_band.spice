* aac_band switched-capacitor bank

* capacitor units
* Each bit is built from whole 10 um units, so the binary weights hold through the
* MIM's edge terms and its spread.
.subckt band_cap1 A B VSS
XC A B sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ about 0.2 pF, 10 um so that 31 units still pass 200 MHz with MIM 11% low
.ends band_cap1

.subckt band_cap2 A B VSS
X1 A B VSS band_cap1
X2 A B VSS band_cap1
.ends band_cap2

.subckt band_cap4 A B VSS
X1 A B VSS band_cap2
X2 A B VSS band_cap2
.ends band_cap4

.subckt band_cap8 A B VSS
X1 A B VSS band_cap4
X2 A B VSS band_cap4
.ends band_cap8

.subckt band_cap16 A B VSS
X1 A B VSS band_cap8
X2 A B VSS band_cap8
.ends band_cap16

* plate bias resistor
* 1 Mohm of xhigh poly in four pieces, so that its capacitance to the substrate is spread
* along it as it is on silicon and its loss on the tank shows in the AC run.
.subckt band_bias P S VSS
XR1 P R1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34 $ 250 kohm
XR2 R1 R2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34 $ 250 kohm
XR3 R2 R3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=34 $ 250 kohm
XR4 R3 S VSS sky130_fd_pr__res_xhigh_po_0p35 l=34 $ 250 kohm
.ends band_bias

* bit driver
* G is the switch gate, high when the bit adds its capacitance. S biases the plates: VSS
* under an on switch, VMID under an off one, so that the swing neither forward-biases a
* junction nor puts more than the supply across the oxide.
.subckt band_drive BAND G S VMID VDD VSS
XIP GB BAND VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static logic, L of 0.5 for the power-down leakage
XIN GB BAND VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XGP G GB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XGN G GB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSN S G VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plates to VSS when on
XSM S GB VMID VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ plates to VMID when off, VGS of 0.9 V passes mid-supply
.ends band_drive

.subckt aac_band T1 T2 BAND0 BAND1 BAND2 BAND3 BAND4 HOLD VDD VSS

* mid-supply for the off plates
* Two 10 Mohm strings draw about 90 nA, within the power-down budget.
XRM1 VDD M1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM2 M1 M2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM3 M2 M3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM4 M3 VMID VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM5 VMID M5 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM6 M5 M6 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM7 M6 M7 VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XRM8 M7 VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=339 $ 2.5 Mohm
XCM VMID VSS sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ about 1.9 pF against the plates' kicks

* bit 0, about 0.1 pF differential
XD0 BAND0 G0 S0 VMID VDD VSS band_drive
XC0P T1 P0 VSS band_cap1
XC0N N0 T2 VSS band_cap1
XM0 P0 G0 N0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=20 nf=4 ad=2.9 as=2.9 pd=24.6 ps=24.6 $ 38 ohm, Q near 75 at 550 MHz at tt
XR0P P0 S0 VSS band_bias
XR0N N0 S0 VSS band_bias
XB0P P0 HOLD S0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ shorts the bias resistor while the tank's common mode steps
XB0N N0 HOLD S0 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches XB0P

* bit 1, about 0.2 pF differential
XD1 BAND1 G1 S1 VMID VDD VSS band_drive
XC1P T1 P1 VSS band_cap2
XC1N N1 T2 VSS band_cap2
XM1 P1 G1 N1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=40 nf=8 ad=5.8 as=5.8 pd=49.3 ps=49.3 $ twice bit 0, same Q
XR1P P1 S1 VSS band_bias
XR1N N1 S1 VSS band_bias
XB1P P1 HOLD S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XB1N N1 HOLD S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 2, about 0.4 pF differential
XD2 BAND2 G2 S2 VMID VDD VSS band_drive
XC2P T1 P2 VSS band_cap4
XC2N N2 T2 VSS band_cap4
XM2 P2 G2 N2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=80 nf=16 ad=11.6 as=11.6 pd=98.6 ps=98.6 $ four times bit 0
XR2P P2 S2 VSS band_bias
XR2N N2 S2 VSS band_bias
XB2P P2 HOLD S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XB2N N2 HOLD S2 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 3, about 0.8 pF differential
XD3 BAND3 G3 S3 VMID VDD VSS band_drive
XC3P T1 P3 VSS band_cap8
XC3N N3 T2 VSS band_cap8
XM3 P3 G3 N3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=160 nf=32 ad=23.2 as=23.2 pd=197 ps=197 $ eight times bit 0
XR3P P3 S3 VSS band_bias
XR3N N3 S3 VSS band_bias
XB3P P3 HOLD S3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XB3N N3 HOLD S3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bit 4, about 1.6 pF differential
XD4 BAND4 G4 S4 VMID VDD VSS band_drive
XC4P T1 P4 VSS band_cap16
XC4N N4 T2 VSS band_cap16
XM4 P4 G4 N4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=320 nf=64 ad=46.4 as=46.4 pd=394 ps=394 $ sixteen times bit 0, 2.4 ohm, leaves room for the wiring at ss and 85 C
XR4P P4 S4 VSS band_bias
XR4N N4 S4 VSS band_bias
XB4P P4 HOLD S4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as bit 0
XB4N N4 HOLD S4 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends aac_band
