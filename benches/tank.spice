* Reference tank and setting-current source

* Centre-tapped tank. Each half is 120 nH / (2 (1 + k)) so that the pair makes
* 120 nH between T1 and T2. The floating capacitor is what is left of 3.1 pF
* after the board capacitance and the macro's pin capacitance at tt.
.subckt tank T1 T2 CT VSS q={tank_q} cf=2.91p
L1 T1 CT 31.579n
L2 CT T2 31.579n
K12 L1 L2 0.9
CF T1 T2 {cf}
RP T1 T2 {q*2*3.14159265*260e6*120e-9}

* board capacitance, 2% apart so that release starts the tank
CB1 T1 VSS 0.3p
CB2 T2 VSS 0.306p
.ends tank

* Host setting-current source. 10 uA comes from a 1.2 V reference across the
* kit's high-resistance poly and leaves through a PMOS mirror on a supply of its
* own, so that the macro's supply current leaves it out. The host drives ISET
* from start to stop (seconds) and otherwise holds its mirror off.
.subckt iset_source ISET BG VSS start=-1 stop=1
VOWN OWN VSS 1.8

* host enable, 1 ns edges
BRUN RUN VSS V = min(max((time - {start}) / 1n, 0), 1) * min(max(({stop} - time) / 1n, 0), 1)

* reference current
BREF TOP VSS V = v(BG, VSS) * v(RUN, VSS)
XRREF TOP SENSE VSS host_resistor
VSENSE SENSE VSS 0
FREF GATE VSS VSENSE 1

* mirror, gate pulled to its supply while stopped
XDIODE GATE GATE OWN OWN host_pfet
XCOPY ISET GATE OWN OWN host_pfet
BOFF OWN GATE I = (1 - v(RUN, VSS)) * v(OWN, GATE) / 10k

* route to the pin
CROUTE ISET VSS 0.3p
.ends iset_source

* host devices without mismatch
* The host's resistor and mirror errors belong to the host's I_SET budget, so the
* mismatch rows judge the macro alone. A parameter of the subcircuit turns the
* kit's mismatch off for these devices only.
.subckt host_pfet D G S B params: MC_MM_SWITCH=0
XM D G S B sky130_fd_pr__pfet_01v8 L=2 W=20 nf=2 ad=2.9 as=5.8 pd=23 ps=46
.ends host_pfet

.subckt host_resistor A B SUB params: MC_MM_SWITCH=0
XR A B SUB sky130_fd_pr__res_high_po W=1.41 L=520.5
.ends host_resistor
