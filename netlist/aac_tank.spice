* aac_tank tank-present check

.subckt aac_tank T1 T2 CT ISRC OPEN PD TOK VDD VSS

* equal filters on the three pins
* The inductor holds the DC levels of T1, T2 and CT equal, and the common-mode step at release moves all three
* together, so equal filters leave the sense near zero VGS whenever the tank is attached.
* 1 Mohm across the tank costs 0.39% of R_p at Q = 20.
XRF1 T1 F1 VSS sky130_fd_pr__res_high_po W=0.35 L=500 $ about 500 kohm
XRF2 T2 F2 VSS sky130_fd_pr__res_high_po W=0.35 L=500 $ matches XRF1
XRFC CT FC VSS sky130_fd_pr__res_high_po W=0.35 L=500 $ matches XRF1
XCF1 F1 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 50 fF, 13 MHz pole, carrier down 20 times
XCF2 F2 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ matches XCF1
XCFC FC VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ matches XCF1

* each end against the centre tap
* With no tank, CT open or one end open, the tail pulls CT towards VSS at release while an end stays near
* VDD, so a sense sees most of the supply as VGS with its source near VSS.
XMK1 NT F1 FC VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt for a low trip with its source near VSS, L of 1 against the filter's ripple
XMK2 NT F2 FC VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMK1
XMKL NT ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a thirtieth of a setting-current unit, about 0.33 uA
XMKU NT OPEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ holds NT high until the detector runs, and in power-down when the load is off

* missing-tank latch, set while the detector runs and cleared only by PD
* A missing tank shows plainly only while the tail still runs near its park current, before the loop cuts it.
XSNP SETB NT VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNN SETB NT VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XSAP SETN SETB VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBP SETN OPEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSAN SETN SETB SETA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSBN SETA OPEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIP SET SETN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSIN SET SETN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLMP1 MISSA PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMP2 MISS MISSB MISSA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLMN1 MISS PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLMN2 MISS MISSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLBP1 MISSBA SET VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBP2 MISSB MISS MISSBA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLBN1 MISSB SET VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XLBN2 MISSB MISS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* tank present while not missing and the sense is quiet
XOKP1 TOKA MISS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOKP2 TOK SETB TOKA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOKN1 TOK MISS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XOKN2 TOK SETB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

.ends aac_tank
