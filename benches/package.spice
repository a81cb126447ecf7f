* Bond wires and pads of the receiver chip

* Case 0 is the bare tank. Cases 1 to 3 put a bond wire in series with each of
* T1, T2 and CT and a pad to VSS on the macro side. The floating capacitor is
* cut by half a pad so that the tank still resonates with 3.1 pF.
.subckt packaged_tank T1 T2 CT VSS pkg=0 q={tank_q}
.param wire={pkg == 1 ? 2n : (pkg == 2 ? 2n : (pkg == 3 ? 1n : 0))}
.param pad={pkg == 1 ? 0.5p : (pkg == 2 ? 1p : (pkg == 3 ? 1p : 0))}

* pads
CP1 T1 VSS {pad}
CP2 T2 VSS {pad}
CPCT CT VSS {pad}

* bond wires, zero henry for the bare tank
LW1 T1 K1 {wire}
LW2 T2 K2 {wire}
LWCT CT KCT {wire}

Xtank K1 K2 KCT VSS tank q={q} cf={2.91p - pad/2}
.ends packaged_tank
