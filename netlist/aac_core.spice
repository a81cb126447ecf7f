* aac_core negative-gm pair and tail

.subckt aac_core T1 T2 CT VTAIL PDB VDD VSS

* cross-coupled pair
XM1 T1 G1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=192 nf=24 ad=27.84 as=27.84 pd=247 ps=247 $ minimum L for VCM headroom, W for 0.97 V VSG at 0.33 mA at slow_cold
XM2 T2 G2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=192 nf=24 ad=27.84 as=27.84 pd=247 ps=247 $ matches XM1

* gate resistors
* With 0.15 to 0.3 pF of gate capacitance each sets a pole near 1 GHz, so the pair has net loss from 2.5 to 6 GHz, where the bond wires and pads resonate, at up to 3.9 mA of tail current.
XRG1 T2 G1 VSS sky130_fd_pr__res_high_po W=2.85 L=5 $ about 715 ohm, costs under 10% of gm at 260 MHz
XRG2 T1 G2 VSS sky130_fd_pr__res_high_po W=2.85 L=5 $ matches XRG1

* power-down switch
XMS CT PDB TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=6 ad=8.7 as=8.7 pd=70 ps=70 $ about 10 ohm, under 15 mV at full current

* switch gate reservoir
* The switch's gate capacitance couples CT's 2f ripple and the driver's own edges onto PDB, which then
* left the rails by 30 to 75 mV. Seven times the gate capacitance here divides those kicks down, and with the weak pull-down of the driver it sets how slowly the switch opens at power-down.
XCPDB PDB VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF

* tail sources
XMT TAIL VTAIL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=120 nf=8 ad=17.4 as=17.4 pd=127 ps=127 $ 1.3 mA at 0.9 V gate at slow_cold, 60 times the ISET replica

* tail gate hold
* The tail's Cgd kicks VTAIL up as the core switch closes, while the compensation sits behind its zero resistor.
XCV VTAIL VSS sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ about 1 pF, with the tail's own gate about halves the kick

.ends aac_core
