* aac_bias reference, park level, mirrors and release precharge

.subckt aac_bias ISET PD PDB HOLD DHOLD OPEN RUN COMPR COMP TOK CT PARK VTAIL IAMP ICMP ISRC ISNK VDD VSS

* run enable
* Logic gates are L = 0.5 um, because at L = 0.15 um each off device leaks 50 to 100 nA at fast_hot in power-down.
XRUNP RUN PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XRUNN RUN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* pin block
* The pin rests at the host supply, above VDD at slow_cold, when ISET is left flowing, so an NMOS blocks it.
XBLK ISET RUN IREF VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=2 ad=1.16 as=2.32 pd=10.6 ps=21.2 $ lvt passes 10 uA with the source at 0.77 V and the gate at 1.62 V, L of 0.5 for the blocked leakage

* ISET diode and tail replica
XMR DREP IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ tail W/L over 60, so PARK starts the tail near half its Q = 10 current and a Q of 20 tank stays below 1.98 V, W L of 128 um2 for the I_SET mirrors
XMRS IREF VDD DREP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ replica of the core switch, always on

* park level
XRP IREF PARKR VSS sky130_fd_pr__res_high_po W=0.69 L=40 $ about 20 kohm, filters the reference into the parked tail gate

* amplifier and comparator bias sinks
XMA SA IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=3.2 nf=1 ad=0.93 as=0.93 pd=7 ps=7 $ one fifth of ISET, 2 uA
XMAS IAMP PDB SA VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ off until the precharge ends
XMC SC IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=3.2 nf=1 ad=0.93 as=0.93 pd=7 ps=7 $ one fifth of ISET, 2 uA
XMCS ICMP RUN SC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ on from PD falling, COMP is held instead

* comparator bias boost
* Two sink units bring the comparator's bias gates down from VDD within the precharge, so that it has settled low before COMP is let through.
XCB BCB IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=7.2 nf=2 ad=1.04 as=1.04 pd=8.9 ps=8.9 $ two sink units, 20 uA
XCBS ICMP PRE BCB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* setting current source line
XMI SI IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=16 nf=1 ad=4.64 as=4.64 pd=32.6 ps=32.6 $ matches the ISET diode, 10 uA
XMIS ISRC RUN SI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ matches the replica switch
XPD ISRC ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ diode for the detector source, W/L of 10 leaves the NMOS copy saturated at slow_cold, W L of 90 um2
XPU ISRC RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ holds the source line off in power-down

* setting current sink line
XPK ISNK ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=3 W=30 nf=3 ad=4.35 as=4.35 pd=35 ps=35 $ copy of the source diode, 10 uA
XND ISNK ISNK VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=40 nf=4 ad=5.8 as=5.8 pd=44 ps=44 $ diode for the detector sink, low saturation voltage, long L against the drain-voltage difference
XNK ISNK PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ holds the sink line off in power-down

* precharge enable and latch
* DONE is set once every sense node agrees and is cleared only by PD, so the core starting cannot reopen the precharge.
XPREP1 PREA PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPREP2 PRE DONE PREA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPREN1 PRE PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XPREN2 PRE DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XPRBP PREB PRE VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPRBN PREB PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XDNP1 DONEA PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDNP2 DONE DONEB DONEA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDNN1 DONE PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XDNN2 DONE DONEB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XDBP1 DONEBA SET VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDBP2 DONEB DONE DONEBA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XDBN1 DONEB SET VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XDBN2 DONEB DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* core switch and hold drivers
XHLP HOLD DONE VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XHLN HOLD DONE VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XIP PDB HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ drives the core switch gate in a few ns, L of 0.5 for the power-down leakage
XIN PDB HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.4 ps=1.4 $ weak and small, so the core switch opens over about 30 ns at power-down and the tank rings down before its common mode floats up

* comparator output held until the detector runs and the tank is found
* The comparator runs from PD falling, so its own start-up pulse falls inside the precharge and is masked here.
XCHP1 COMPN COMPR VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCHP2 COMPN OPEN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCHP3 COMPN TOK VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCHN1 COMPN COMPR COMPA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCHN2 COMPA OPEN COMPC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCHN3 COMPC TOK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCOP COMP COMPN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCON COMP COMPN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XCCP COMP VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 50 fF, the falling COMPN kicked the lightly loaded COMP 134 mV below VSS through the driver's Cgd at fast_hot

* centre tap held at VDD through the precharge
* The precharge kicks the floating tank through the tail and switch capacitances, so it is held at the supply.
* The hold is released in power-down, because CT at VDD drives about 1.5 uA through the open core switch at fast_hot.
XCGP1 CTG RUN VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCGP2 CTG HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCGN1 CTG RUN CTGA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCGN2 CTGA HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCTH CT CTG VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few hundred ohm against a kick of tens of uA

* centre tap sense, high once CT has come down from VDD
* The lvt sense at a low current density trips a little before CT reaches the pair's VCM, so the
* follower headers open with the tank already pulled down and the followers' charge cannot lift it.
XCSE CSS HOLD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sense supply off until the precharge ends, because CT sags in a long power-down
XCSP CS CT CSS VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt at 0.25 uA/um trips with VSG below the pair's
XCSN CSA IREF VSS VSS sky130_fd_pr__nfet_01v8 L=8 W=1.6 nf=1 ad=0.46 as=0.46 pd=4.2 ps=4.2 $ a tenth of the ISET diode, 1 uA
XCSS CS DONE CSA VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ sink runs once the precharge ends
XCSR CS HOLD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ reads not down until then

* detector enable latch, set by the sense and cleared only by PD
XOPP1 OPENA PD VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XOPP2 OPEN OPENB OPENA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XOPN1 OPEN PD VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XOPN2 OPEN OPENB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XCOPN OPEN VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ about 50 fF, holds the latch node within 15 mV of VDD against the gating stack's edges, which lifted it 31 mV above VDD at fast_hot
XOBP1 OPENBA CS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XOBP2 OPENB OPEN OPENBA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XOBN1 OPENB CS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XOBN2 OPENB OPEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* follower header driver
XDHP DHOLD OPEN VDD VDD sky130_fd_pr__pfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.8 ps=1.8 $ weak, and with XCDH it closes the headers over about 150 ns at power-down, after the tank has rung down, small in area so its channel charge hardly moves DHOLD
XCDH DHOLD VSS sky130_fd_pr__cap_mim_m3_1 W=12 L=12 $ about 0.3 pF, slows the closing edge only, the opening edge has the full pull-down
XDHN DHOLD OPEN VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* all senses agree
XSTP1 SETA SK VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
XSTP2 SETC SV SETA VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
XSTP3 SET SSB SETC VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.6 ps=3.6
XSTN1 SET SK VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XSTN2 SET SV VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XSTN3 SET SSB VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* source line boost
* Each unit pairs a sink copy of IREF with a diode on ISRC, so the line settles at its own level, only faster.
* Every boost switch sits at the drain, because a source rail left floating after the precharge kicks the gates through their channel capacitance.
* The switches are L = 0.5 um, because at L = 0.15 um their off leakage at fast_hot pulled the mirror lines and VTAIL by 100 nA or more.
XBSN BSN IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=28.8 nf=8 ad=4.18 as=4.18 pd=34 ps=34 $ eight sink units of L 1, W 3.6 matches the ISET diode within 8 mV and keeps IREF light
XBSNS ISRC PRE BSN VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBSP BSP ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=60 nf=8 ad=8.7 as=8.7 pd=65.2 ps=65.2 $ eight diode units of L 1, W 7.5 matches the source diode within 3 mV and keeps ISRC light
XBSPS BSP PRE ISRC VSS sky130_fd_pr__nfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6

* sink line boost
XBKP BKP ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=30 nf=4 ad=4.35 as=4.35 pd=32.9 ps=32.9 $ four source units
XBKPS ISNK PREB BKP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBKN BKN ISNK VSS VSS sky130_fd_pr__nfet_01v8 L=1.5 W=84 nf=4 ad=12.18 as=12.18 pd=86.9 ps=86.9 $ four diode units of L 1.5, W 21 matches the sink diode within 8 mV
XBKNS ISNK PRE BKN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lvt for the gate drive with ISNK at 0.68 V

* tail gate boost
* The diode units are the source line's sink units, so VTAIL settles at IREF whatever the unit length does.
XBVP BVP ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=45 nf=6 ad=6.52 as=6.52 pd=49.1 ps=49.1 $ six source units
XBVPS VTAIL PREB BVP VDD sky130_fd_pr__pfet_01v8 L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
XBVN BVN VTAIL VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=21.6 nf=6 ad=3.13 as=3.13 pd=25.7 ps=25.7 $ six diode units like the source line sinks
XBVNS VTAIL PRE BVN VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.6 ps=12.6 $ lvt for the gate drive with VTAIL at 0.76 V

* park level held apart
* PARK leaves IREF during the precharge because the tail gate would otherwise draw the pin current through the park resistor.
XPRK PARKR PREB PARK VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ no DC current, lvt for the gate drive at slow_cold

* source line sense, high once ISRC carries its share
XSSP SSA ISRC VDD VDD sky130_fd_pr__pfet_01v8 L=1 W=7.5 nf=1 ad=2.17 as=2.17 pd=16.2 ps=16.2 $ one source unit
XSSPS SS PREB SSA VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSSN SSC IREF VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=3.1 nf=1 ad=0.9 as=0.9 pd=7.4 ps=7.4 $ 0.85 of a sink unit sets the trip
XSSNS SS PRE SSC VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2
XSSR SS PREB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ reads not ready outside the precharge
XSBP SSB SS VDD VDD sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSBN SSB SS VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2

* sense rails of the sink line and tail gate senses
XSRP PSEN PREB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XSRN NSEN PRE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* sink line sense, low once ISNK catches up
XSKP SK ISRC PSEN VDD sky130_fd_pr__pfet_01v8 L=1 W=6.4 nf=1 ad=1.86 as=1.86 pd=14 ps=14 $ 0.85 of a source unit sets the trip
XSKN SK ISNK NSEN VSS sky130_fd_pr__nfet_01v8 L=1.5 W=21 nf=1 ad=6.09 as=6.09 pd=43.2 ps=43.2 $ one sink diode unit
XSKR SK PRE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ reads not ready outside the precharge

* tail gate sense, low once VTAIL catches up
XSVP SV ISRC PSEN VDD sky130_fd_pr__pfet_01v8 L=1 W=6.4 nf=1 ad=1.86 as=1.86 pd=14 ps=14 $ 0.85 of a source unit sets the trip
XSVN SV VTAIL NSEN VSS sky130_fd_pr__nfet_01v8 L=1 W=3.6 nf=1 ad=1.04 as=1.04 pd=8.4 ps=8.4 $ one tail diode unit
XSVR SV PRE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.15 as=0.15 pd=2 ps=2 $ reads not ready outside the precharge

* sense leakers
* With the ISET pin open every sense device is off, so leakage alone would move the sense nodes towards a false
* agreement. An off device of minimum length on each node leaks more than the long sense devices, towards
* "not ready", and stays three orders below the sense currents, so the trip points do not move.
XKSS SS VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.6 ps=8.6 $ gate tied off, four times wider because the source unit on SS sits just below its threshold with the pin open
XKSK SK VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ gate tied off
XKSV SV VDD VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 $ gate tied off

.ends aac_bias
