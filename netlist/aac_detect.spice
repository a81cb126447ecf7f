* aac_detect rectifier, replica and setting string

.subckt aac_detect T1 T2 CT ISRC ISNK RECT VREF V90 PD VDD VSS

* follower drain headers
XHR DRECT PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ holds the drain within 15 mV of VDD against the gates' coupled ripple at slow_cold, L of 0.18 because at 0.15 each header leaked 0.15 uA at fast_hot
XHP DREPL PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.18 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6 $ matches XHR

* rectifier followers
XF1 DRECT T1 RECT VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=2.9 pd=24 ps=24 $ lvt for headroom at slow_cold, W L of 20 um2 for 1 mV sigma
XF2 DRECT T2 RECT VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=2.9 pd=24 ps=24 $ matches XF1

* replica followers at the centre tap
XF3 DREPL CT REPS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=2.9 pd=24 ps=24 $ matches XF1
XF4 DREPL CT REPS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=20 nf=4 ad=2.9 as=2.9 pd=24 ps=24 $ matches XF1

* rectifier load, twelve units
XRL1 RECT RL1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ 1.85 kohm unit at the kit width of 1.41 um, shared with the string, length centres the swing in its window over the corners
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL4 RL3 RL4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL5 RL4 RL5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL6 RL5 RL6 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL7 RL6 RL7 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL8 RL7 RL8 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL9 RL8 RL9 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL10 RL9 RL10 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL11 RL10 RL11 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRL12 RL11 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit, 22.2 kohm in all

* replica load, twelve units
XRR1 REPS RR1 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ matches the rectifier load
XRR2 RR1 RR2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR3 RR2 RR3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR4 RR3 RR4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR5 RR4 RR5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR6 RR5 RR6 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR7 RR6 RR7 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR8 RR7 RR8 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR9 RR8 RR9 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR10 RR9 RR10 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR11 RR10 RR11 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRR12 RR11 VSS VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit

* setting string, tapped one unit below the top
XRS1 VSTRING VTAP VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS2 VTAP RS2 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS3 RS2 RS3 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS4 RS3 RS4 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS5 RS4 RS5 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS6 RS5 RS6 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS7 RS6 RS7 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS8 RS7 RS8 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS9 RS8 RS9 VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit
XRS10 RS9 REPS VSS sky130_fd_pr__res_high_po W=1.41 L=6.9 $ unit, 18.5 kohm in all

* setting current in at the string top, out at REPS
XMSRC VSTRING ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ copy of the bias diode, W L of 90 um2 for 0.5% sigma
XMSNK REPS ISNK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ copy of the bias diode, saturated above 0.1 V

* reference line filters
* REPS follows the 2f ripple of CT like RECT does, which keeps their DC equal, so the
* ripple is removed on the way to the amplifier and comparator instead. No DC flows here.
XRFR VSTRING VREF VSS sky130_fd_pr__res_high_po W=0.69 L=40 $ about 19 kohm
XCFR VREF VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF, pole near 28 MHz, 20 times below 2f
XRFT VTAP V90 VSS sky130_fd_pr__res_high_po W=0.69 L=40 $ matches the VREF filter
XCFT V90 VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ matches the VREF filter

.ends aac_detect
