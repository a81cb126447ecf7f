* aac_lpf two-pole detector filter

.subckt aac_lpf RECT VDET VSS

* first section
XR1 RECT MID VSS sky130_fd_pr__res_high_po W=1 L=30 $ 10 kohm, leaves RECT lightly loaded at 2f
XC1 MID VSS sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.25 pF, pole near 40 MHz with the follower output

* second section
XR2 MID VDET VSS sky130_fd_pr__res_high_po W=1 L=30 $ 10 kohm
XC2 VDET VSS sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ 75 fF beside the amplifier and comparator inputs

.ends aac_lpf
