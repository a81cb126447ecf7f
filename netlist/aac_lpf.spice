* aac_lpf two-pole detector filter

.subckt aac_lpf RECT VDET VSS

* first section
XR1 RECT MID VSS sky130_fd_pr__res_high_po W=1.41 L=43 $ 10 kohm, the 2f load that the detector was set up with
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF

* second section
* The amplifier and comparator inputs load VDET with about 0.35 pF, so R2 sets the lower pole with them.
XR2 MID VDET VSS sky130_fd_pr__res_high_po W=0.69 L=22 $ 10.7 kohm, lower pole above 10 times the Q = 20 crossover at slow_cold
XC2 VDET VSS sky130_fd_pr__cap_mim_m3_1 W=7 L=7 $ 0.1 pF beside the amplifier input gates

.ends aac_lpf
