# Design failures

Each failure met while building the first cut, with its cause and the fix that is now in the design. Figures are from the schematic, run with `signoff sim signoff/aac_osc.toml BENCH --corner CORNER` or by hand with plain ngspice where noted.

## Pair too narrow for the common mode at slow_cold

A pfet_01v8 pair of W = 40 um needed 1.17 V of VSG at 0.65 mA at slow_cold (plain ngspice, ss, -40 C), which leaves VCM at 0.45 V against the 0.65 V budget. The threshold at -40 C dominates, so width helps only slowly. The pair is now W = 192 um at L = 0.15 um, and the detect_dc bench gives VCM = 0.662 V at zero swing and the Q = 10 current at slow_cold.

## Tail kicked at release by its own switch

With the power-down switch between the tail source and VSS, the tail's source sat near VTAIL less a threshold in power-down and fell to VSS at release. Its gate-source capacitance then pulled VTAIL from 0.83 V to 0.65 V within a few nanoseconds (plain ngspice, tt, scratch amplifier), so the start depended on a capacitive divider. The switch now sits between CT and the tail drain, where it also acts as a cascode. The remaining kick is about +30 mV through the tail's drain overlap.

## Release overshoot beyond the oxide rating at Q = 20

With the ISET replica at 1/120 of the tail, PARK started the tail near 1 mA, and the swing of a Q = 20 tank reached 2.21 V at tt and 2.34 V at fast_hot before the loop pulled it back (startup bench, `--at tank_q=20`), above the 1.98 V rating of the pair's gate oxide. The envelope of the tank rises in tens of nanoseconds, far faster than a loop of 1 to 1.5 MHz can act, so the start current has to be right. The replica is now 1/60 of the tail, PARK starts the tail near half its Q = 10 current, and the amplifier raises it to what the tank needs. The peak is now 1.14 to 1.47 V over the three corners (after the setting string was shortened by 4%), and READY still comes by 1.08 us at Q = 6.

## I_SET copy in triode at slow_cold

The PMOS diode of the setting-current source was L = 5 um, W = 10 um. At slow_cold it needed 1.46 V of VSG, so the NMOS copy that feeds it had only 0.16 V across it, left saturation and delivered 8.4 uA for 9.1 uA of ISET. I_SET R_SET fell to 0.184 V against 0.197 V at tt (detect_dc bench). The source and sink diodes and their copies are now W/L = 10, and I_SET R_SET was then 0.197 to 0.199 V over the three corners. After the string units were shortened by 4% to centre the swing, it is 0.188 to 0.190 V.

## Co-simulated logic run twice

A deck with a `.control` block and no `quit` ran its transient a second time in batch mode. The second run found the Icarus simulation already finished and ngspice warned of mismatched co-simulator port counts, which voids the run. Every transient deck now ends its control block with `quit`.

## One co-simulated logic per ngspice process

The qsweep deck first held three whole macros, each with its own ready_qual. Only the first d_cosim instance loaded, because Icarus's runtime can hold one simulation in a process. The qsweep deck now uses the analog level, aac_analog, three times, with COMP loaded by the 2 fF of the synchroniser input.

## Step times lost on a sampled edge

The step measurement first looked for a change of more than 5% between two samples of the setting current. ngspice spreads even a 1 ps source edge over several samples, so no step was found. Steps are now found where the current crosses halfway between its extremes, with a test on an edge that spans several samples.

## Amplifier gain at a low common mode at fast_hot

With the input pair's body at the tail node, aac_amp had 10.8 dB of gain and a 0.82 V output ceiling at a 0.3 V common mode at fast_hot (amp_range bench). The pair's body is now at VDD, which raises its threshold, and the gain there is 26 dB with a 0.98 V ceiling.

## Comparator leakage in power-down

The comparator's output inverters at L = 0.15 um leaked 97 nA at fast_hot in power-down (cmp_hyst bench). They are now L = 0.5 um, and the comparator draws 0.03 nA there.

## Bench measures on vectors that were not saved

The first mismatch deck measured `v(t1,t2)` after `.save v(t1) v(t2)`, and the first pd_pulse deck lost its PD and clock sources' series resistors, so PD floated and the measures found no edge. Both runs failed rather than giving a figure. The mismatch deck now forms the difference in its control block before measuring it, and the pd_pulse deck drives PD and CLK through 50 ohm as the other benches do.
