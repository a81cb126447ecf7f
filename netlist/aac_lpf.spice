* aac_lpf two-pole detector filter

.subckt aac_lpf RECT VDET VSS

* first section
XR1 RECT MID VSS sky130_fd_pr__res_high_po W=1.41 L=43 $ 10 kohm, the 2f load that the detector was set up with
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ 0.3 pF

* second section
* The amplifier and comparator inputs load VDET with about 0.2 pF, so R2 sets the lower pole.
XR2 MID VDET VSS sky130_fd_pr__res_high_po W=0.69 L=70 $ 33 kohm, poles near 22 and 59 MHz at slow_cold, 2f ripple on VDET under 1% of that on RECT
XC2 VDET VSS sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ smallest plate, the input gates do most of the work

.ends aac_lpf
