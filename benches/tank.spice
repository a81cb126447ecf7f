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

* 10 uA from a 1.2 V reference across the kit's high-resistance poly, on a
* supply of its own so that the macro's supply current leaves it out
.subckt iset_source ISET BG VSS
XRREF BG SENSE VSS sky130_fd_pr__res_high_po W=1.41 L=520.5
VSENSE SENSE VSS 0
VOWN OWN VSS 1.8
FOUT OWN ISET VSENSE 1
ROUT ISET VSS 10Meg
COUT ISET VSS 0.2p
.ends iset_source
