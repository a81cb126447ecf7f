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

## Replica gates filtered from CT

To keep CT's 2f ripple off VREF and V90, the replica followers' gates were first fed from CT through a 19 kohm, 0.3 pF low-pass. VREF and V90 then carried 1.3 to 3.7 mV pp of ripple, but the swing fell by 0.9% at tt, 2.7% at slow_cold and 3.6% at slow_cold with Q = 6 (startup bench, schematic). T1 and T2 carry CT's common-mode ripple too, and the rectifier turns it into a DC shift that the replica, seeing the same ripple on its gates, used to cancel. The replica's gates are back on CT, and the two reference lines are filtered instead (19 kohm and 0.3 pF each between the string and the VREF and V90 ports, with no DC current). The swing came back to within 0.1% of the unfiltered values, and the ripple on VREF and V90 is 0.8 to 2.6 mV pp.

## Drawn detector lowered the swing

The first layout of aac_detect had 16.7 fF of wiring on RECT against the 8 fF estimate, and its sixteen single-finger followers had twice the source area of the schematic's four-finger devices. The added capacitance holds RECT nearer the peaks and raises the detector's gain, so the swing at tt fell from 0.806 V (schematic detector) to 0.778 V (extracted). The fingers now sit in pairs that share a source, in the same common-centroid order, and RECT runs on metal4 over its source columns. RECT's wiring is 8.8 fF, the source area is the schematic's, and the extracted detector costs 1.05% of swing at tt.

## Layout rules met while drawing aac_detect

The kit's via procedures paint nothing after `units microns`, because they read the box in internal units, so RECT, REPS and a capacitor plate came out open in LVS. The script paints its own vias. Magic's full rules then found a metal3 patch under the minimum area at a via stack, a metal3 corner below the minimum width, and sixteen n-diffusions more than 15 um from a p-tap (LU.2) in the follower row and the sink copy. The via stack got a larger patch, the corner got overlapping segments, and tap strips in local interconnect were added below the follower row and above the sink copy.

## Detector bench moved with the resistor corner

The first detect_offset bench fed ISRC and ISNK from a fixed 10 uA, so the setting level followed the resistor corner (0.170 to 0.210 V). The bench now takes its 10 uA from 1.2 V across the kit resistor, as the host does, and gives 0.191 V at every corner. Its PMOS diode for the common mode first ran at twice the pair's current density, which put the common mode 31 mV low at slow_cold and the offset at -3.84 mV. At the pair's density the offset is -2.90 mV, which is close to its -3 mV limit. The remaining offset comes from the sink copy XMSNK, which has far less drain voltage than its diode at slow_cold (REPS is 0.135 V at zero swing).

## The pair oscillated through the package

With bond wires of 2 nH and pads of 0.5 pF, the first-cut pair ran at 4147 MHz at tt with 0.784 V at the pins and 0.118 V across the tank (startup bench, package 1). The pair's negative conductance stayed flat out to 5 GHz, and the bond wires with the pads form a nearly lossless loop. A res_high_po of about 715 ohm in each cross-coupled gate path sets a pole near 1 GHz with the gate capacitance, and the pair's differential conductance from 2.5 to 6 GHz is now positive at every corner, up to 3.9 mA of tail current.

## Loop gain read on VDET alone

The first loop bench took the detector slope on VDET alone (0.47 at slow_cold, Q = 20) and read 44 degrees of phase margin, while the step bench showed 8.7% overshoot. VREF follows CT through the replica, so the amplifier sees the slope of VDET - VREF, only 0.29. The loop bench measures that difference.

## Filter poles under the budget

The first attempts at less ripple on VDET raised the first section's capacitor, which pulled the lower pole below 10 times the Q = 20 crossover. About 0.2 pF of amplifier and comparator gates sits on VDET, so the second section sets the lower pole and the two sections interact. R2 was raised with the smallest C2, and the crossover was lowered with a larger compensation capacitor and a zero.

## Release precharge

The precharge of aac_bias met these failures on the way (precharge and startup benches, schematic).

- With the 3.5 pF of VTAIL hanging on the ISET node through the 20 kohm park resistor, the tail gate drew about 13 uA, more than the pin gives, and the node stalled at 0.47 V for more than 50 ns. PARK is now disconnected during the precharge, and VTAIL has its own boost units.
- NMOS feed switches with their gates at 1.62 V and their sources near 0.7 V had too little drive at slow_cold, so the senses never tripped. The feeds now use PMOS switches, and the diode units lvt NMOS switches.
- Boost units of short L did not match the main mirrors (+37, +29 and -25 mV of level), so the ISNK sense never tripped. The units are sized by DC sweeps to within 3 to 10 mV.
- Sense nodes reset to a rail reached the switched rails through the sense devices and kept boost units on after the precharge. Each sense branch has its own switches.
- Switches at the sources of the boost units kicked the gates by 35 to 56 mV within 2 ns of the end of the precharge. The switches sit at the drains.
- The comparator's bias line took about 140 ns to come down at 2 uA, so COMP pulsed for about 2.5 ns after the precharge. The comparator is biased from PD falling with a 20 uA boost during the precharge, and COMP is gated by the end of the precharge.
- Logic gates at L = 0.15 um added 0.13 uA at fast_hot in power-down. They are L = 0.5 um, and the block leaks 0.3 nA.
- Closing the core switch drags CT down from near VDD. V90 followed faster than VDET, and COMP rose for about 20 ns. The detector is now enabled with the core, so RECT, REPS and VDET rise from zero after the step.
- The boost switches were first L = 0.15 um. At fast_hot their off leakage pulled VTAIL by about 150 nA once the loop bench opened the loop, which moved the tail gate by 45 mV/us and spoiled the envelope gain. They are L = 0.5 um.

## Bench decks

- `.meas ... to=start` with a measured value as the bound voided the precharge deck, and a `.meas pp` of an expression of unsaved nodes voided the startup deck. Both measures now run in the control block on saved vectors.
- TMAX defaults to the print step, so the 1 ms power-down of the precharge deck ran for more than 15 CPU minutes. A TMAX of 100 ns brings it to 7 s.
- The precharge latch has two DC solutions. detect_dc came up with the latch cleared and no current at tt, and the loop bench's AC copy of the amplifier came up off at slow_cold. detect_dc sets the latch with `.nodeset`, and the loop bench's AC copies take their 2 uA bias sinks from bench sources.

## Host mirror's mismatch counted in the macro's

With the host source drawn as a kit PMOS mirror of 40 um2 devices, its own mismatch added 3.0 mV at the detector input, 1.3% of swing sigma over mean (doc/mismatch_contributors.py, 60 samples). That error belongs to the host's I_SET budget, so the host's mirror and resistor are placed without mismatch and the mismatch rows judge the macro alone.

## COMP never rose in one mismatch sample

In sample 9 of the 30 seeded samples at tt, COMP stayed low for the whole 1.2 us run although VDET settled 18 mV above V90, so READY never rose (mismatch bench, schematic). The comparator's latch devices were W = 2 um, L = 0.5 um, and their mismatch moved the trip point by more than the 19 mV between V90 and VREF. The input pair is now W L = 40 um2 and the latch devices 8 um2, with the cross-coupled pair 5% over the diodes for about 7 mV of hysteresis.

## False COMP at fast_hot from a faster VDET

With R2 of aac_lpf cut from 33 to 10.7 kohm to hold the filter's lower pole above 10 times the crossover, VDET rose faster than V90 when the detector was enabled with the tank still at rest. At fast_hot VDET reached 0.78 V while V90 was at 0.68 V, and COMP rose for 33 ns about 15 ns after release of the core (startup bench). V90 reaches its level through the setting string and its own filter, about 11 ns, and VDET through the two filter sections, about 7 ns. The comparator now sees VDET through one more pole of about 10 ns (19 kohm and 0.5 pF inside aac_cmp), which leaves the loop's filter as it is.

## Shorting the zero resistor during the precharge

To let the precharge charge the compensation capacitor's plate along with VTAIL, an NMOS switch shorted the 2.6 kohm zero resistor while the amplifier was parked. VTAIL then ended the precharge 40.5 mV above the settled park level at tt, against the 40 mV row, where it was 30 mV without the switch (precharge bench, schematic). The boost units settle VTAIL through the whole 4.6 pF, so they end later and further from their level. The switch was removed.

## Crossing table missing the amplifier's range

The first crossings table printed "none" for the gain, output range and steering figures of amp_range at every crossing. doc/crossings.py took only lines of the form `name = value`, and ngspice prints a `.meas` result with its `at=` or `from= to=` after the value. The figure pattern now accepts those, a figure missing from a bench's output fails the script, and tests/test_crossings.py checks both.

## Phase margin at ss with low passives

At ss with resistors and capacitors low (1.62 V, -40 C), the loop bench gave 59.3 degrees at Q = 20, below the 60 degrees budgeted at slow_cold. Low capacitors raise the crossover to 2.3 MHz and low resistors push the compensation zero up to about 20 MHz. The zero resistor went from 2.6 to about 6.7 kohm together with the longer mirror load, which gives 62.0 degrees there (make crossings, schematic).

## Icarus and the logic bench

vvp crashed without a message when an automatic function of the logic bench declared its own initialised array. The arrays now sit at module level. Icarus also refuses inout ports on functions, so a shared random-draw function with a seed argument did not elaborate, and each random stream (COMP, PD) has its own draw function reading its own seed.

## Model block benches

- The precharge latch of aac_bias has two DC solutions, and under the sign-off's ngspice settings a `.nodeset` did not hold it at fast_hot. DONE, DONEB and PRE sat near 0.8 V, PARK came out at 0.53 V in place of 0.71 V and the tail carried 0.04 mA. The model's block decks now hold the running state with `.ic` through each transient's operating point, and the amplifier deck takes its bias from bench sinks.
- An operating point taken after a transient in the same ngspice run came back with the pair nearly off or lopsided. Each analysis now starts with `reset`, and the model bench fails when the pair's two transconductances differ by more than 5%.
- A vector made with `let` before a second operating point was gone afterwards, so the park level was lost. It is now copied into a control variable at once.
- The bench's check for ngspice errors ignored case and matched the figure name `error_v`. It now looks for `Error:` and ngspice's abort messages only.

## Flow and gate netlist

- This OpenROAD build rejects `report_worst_slack -corner` (STA-0562), because it works with scenes. The flow script reads `report_checks -path_delay max|min -scenes CORNER -format slack_only`.
- The slack parser ran on into the "netlist written" line after the last table. A section now ends at the first blank line after its rows.
- `write_cdl` names the routed top ready_qual with its own pin order (CLK COMP PD READY VSS VDD), which clashes with the subcircuit that aac_osc instantiates. The routed netlist is included inside a wrapper of that name, where ngspice keeps it local.
- With 50 ps steps the pd bench on the gate netlist took 116 s of CPU, at the 120 s budget. A 100 ps step halves it and moves the figure by 1 nA.

## Conflict markers in the configuration

Merging three branches that each added a bench to signoff/aac_osc.toml left git's conflict markers in that file in one merge commit, because only signoff/pending had been resolved by hand. pytest passed, since no test reads the configuration, and the next `signoff sim` stopped with SIGNOFF ERROR (Invalid statement). The file was mended in the next merge. `signoff validate signoff/aac_osc.toml` reads a configuration without running anything and shows such a slip at once.

## Release stress and the missing tank

- The first CT sense was planned as a pfet_01v8 of L = 0.5 um at 1 uA. A review by hand showed it needs more VSG than CT ever gives at slow_cold, so the follower headers would never have opened. It was built as a pfet_01v8_lvt of L = 0.35 um at a quarter of the current density.
- The first tank check compared the average of T1 and T2 with CT itself. With T1 open the amplitude loop cut the tail until the average sat only 0.34 V above CT, and READY rose at tt (notank bench). Each end is now compared with an equally filtered CT, and the miss is latched while the tail still runs near its park current.
- The tank check's pull-up on NT was first gated by PD with a PMOS, which is on while the macro runs, so it fought the sense and the filtered centre tap sat 1.36 V above CT. It is gated by OPEN now.
- Holding CT at VDD through the whole power-down drove about 1.5 uA through the open core switch and the CT sense at fast_hot (pd_current 1.76 uA). The hold now runs only through the precharge, and the sense's supply is switched off until the precharge ends.
- Widening the follower headers from 4 to 8 um at L = 0.15 um doubled their off current, and pd_current rose from 0.30 to 0.71 uA at fast_hot. At L = 0.18 um the two headers leak almost nothing, and pd_current fell to 11 nA, so the 0.30 uA of the earlier releases was nearly all header leakage.
- A stronger PDB driver (W = 12 um) made the gate's kick below VSS at the end of the precharge worse, 74 mV at slow_cold. A 0.4 pF capacitor on the switch gate with the original driver holds PDB within about 10 mV of the rails.
- A 12 um wide header did not fit the drawn row and shorted PD to VSS in the extracted netlist.

## VTAIL after the core switch closes

Judged over the 50 ns after PDB rises, precharge_vtail gave about 70 mV at every corner with the earlier circuit: 27 mV left by the tail sense's trip point, the Cgd kick of up to 98 mV, and then a sag of 55 mV towards the compensation node ZERO, still behind its zero resistor. These attempts were made:

1. 1 or 2 pF on VTAIL alone: 47 and 42 mV at tt, because ZERO still lagged.
2. The 0.4 pF gate capacitor of the core switch and the CT hold: the kick fell to 9 to 33 mV, and the sag stayed at 51 to 56 mV.
3. A switch across the zero resistor during the precharge: the sag went, and the kick rose to 54 to 57 mV at tt and fast_hot.
4. 1 pF on VTAIL with the switch, and the compensation rescaled to 2.7 pF and 9.2 kohm: 27 mV at tt, 22 mV at slow_cold and 28 mV at fast_hot, with the precharge at 104 to 122 ns and 65 degrees of phase margin at Q = 20 and slow_cold (precharge and loop benches).

Keepers of 0.6 to 0.8 uA on the sense nodes moved the tail sense's trip and slowed the precharge by 30 to 60 ns. Off devices of minimum length, which leak tens of nA, now stand in their place. nfet_01v8 at W = 0.42 um and L = 20 um fails the ss model's parameter check.

## Start-up deck time

With gear and a 35 ps step limit the longest start-up case still took about 95 s of CPU, and at 40 ps the tt case stopped with "Timestep too small" at a clock edge. The whole-circuit decks use the trapezoidal rule with steps of at most 60 ps.

## Power-down from regulation

The first full start-up run with the new rows missed device_excess in host case 2, where PD rises for 1 us from regulation. At fast_hot and Q = 20, T1 rose to 25 mV above VDD 6 ns after PD rose: the core switch opened in about a nanosecond, the pair's current charged the tank's common mode with nothing to sink it, and the swing, which decays over about 24 ns at Q = 20, rode up with it. A weak pull-down on the switch gate (nfet_01v8, W = 0.42 um, L = 4 um) and 1 pF on that gate now open the switch over about 30 ns, and the pins stay within 8 mV of VDD. A longer pull-down (L = 8 um) injected its own channel charge into PDB as it turned off, 19 mV below VSS at the next release.

At slow_cold and Q = 10 the follower drains rose above VDD as the headers closed, and these were tried:

1. Headers closed in about 1 ns by the original driver: 52 mV, from the headers' own gate charge.
2. A driver of L = 15 um, closing the headers over about 20 ns: 25 mV, because the part-open header lets the gates' ripple lift the drains.
3. A driver of L = 4 um, about 5 ns: 48 mV.

4. The driver of L = 15 um with 0.1 pF on DHOLD, closing the headers over about 150 ns, after the tank has rung down: 16 mV, and at most 12 mV in host case 2 at the other corners and Q values.

The fourth is kept.

## Phase margin at the ss crossing with low passives

With the compensation rescaled to 2.7 pF and 9.2 kohm, `make crossings` gave 59.4 degrees at Q = 20 at ss with low resistors and capacitors (1.62 V, -40 C), under the 60 degrees budgeted. The zero resistor is now about 12.9 kohm (L = 50 um), which puts the zero near 4.6 MHz and gives 62.1 degrees there (`python3 doc/crossings.py --benches loop`, schematic).

## Benches and faults of this revision

- The first notank deck chose its case with ngspice's `.if (broken == 0)`. signoff refused it, because the deck never used `{broken}` in braces, and ngspice stops with a syntax error on `.if ({broken} == 0)`. The case now opens links of 1e12 ohm, set from `{broken}` by parameter expressions.
- doc/crossings.py set a bench's parameters only on the `.param` line that holds vdd, so the notank case parameter on a line of its own was left at its default. The script now sets them on any `.param` line, with a test.
- With the compensation rescaled, the planted slip in XCC moved the model's crossover at fast_hot only to 1.71 MHz, inside the 0.6 to 2.0 MHz of model_loop_crossover, while the model's phase margin fell below 60 degrees at every corner. The fault is aimed at model_loop_phase_margin.
- In the precharge deck, a `meas` result in `.control` keeps 7 digits, 1 ns at 1 ms, and after `setscale` a `meas ... from/to` still read the absolute time and measured the first release. vtail_err_mv is taken from the raw samples in a window from the last PDB edge, with a 100 ps breakpoint grid after the release.

## Header gate kick

A look at the inner nodes of the release at fast_hot, Q = 20, host case 2 (the startup deck run in plain ngspice with DHOLD and the follower drains saved) showed DHOLD, the follower headers' gate, 158 mV above VDD as the headers open and 140 mV below VSS as they start to close at power-down. The weak driver XDHP (W = 0.5 um, L = 15 um) carried about 60 fF of channel, and its charge landed on DHOLD's 0.1 pF as it turned off or on. The driver is now W = 0.42 um, L = 4 um with 0.3 pF on DHOLD, which closes the headers in 141 ns and keeps DHOLD within 15 mV of the rails, with device_excess at 15.4 mV at slow_cold and 11.8 mV at fast_hot in host case 2 (`signoff sim signoff/aac_osc.toml startup --at host=2`).

The same run shows a stress that remains. At each release the follower drains float while the tail pulls the tank down, because the headers open only once CT has come down, and CT's fall couples them to 0.26 V below VSS. With the headers' gates at VDD, a header then sees 2.25 V from gate to drain, over the 1.98 V rating. The headers are not among the devices of the device_excess rows, so no row caught it. A keeper on each drain needs aac_detect redrawn, and the item stands in signoff/pending.

## Phase noise

The first estimate took F from .noise of the core at zero swing, where the tail is common mode and the gate resistors looked dominant (F of 14 to 22), and it left out the amplitude loop. The model bench now takes .noise at 32 frozen states through one period of the running blocks and adds the loop's noise through the swing-to-frequency slope (README, Phase noise). Three faults of the new estimate were found while it was built.

- The frozen states were first taken at the tail gate of the model's core grid, which gave 0.838 V of swing at tt against 0.807 V in the whole circuit, because the grid has no detector or tank check on the tank. The bench now corrects the gate once and checks the swing within 1%.
- The swing-to-frequency slope was first taken from one segment of the core grid, 2.3 MHz/V at tt, and then from a parabola through the grid. Frequency against swing has its maximum within about 0.01 V of the regulated swing at tt, so the segments either side give +2.3 and -2.9 MHz/V, and the grid, without the detector's load, puts the maximum 9 mV lower than the blocks do. The slope now comes from three runs of the blocks with the detector and the check, at the regulated swing and 0.05 V either side. It gives 0.28 MHz/V at tt, and the tone injection gives 0.275 (doc/injection.md).
- The model bench stopped ngspice after 900 s of wall time, a limit in seconds. It now has no limit of its own.

Four attempts at the stretch rows were made. Each was a model bench at tt and fast_hot (and slow_cold for the fourth) on a copy of commit 9d6d225 with the change alone, and none is kept.

| Change | tt total (thermal, loop) | fast_hot total (thermal, loop) | Why it is not kept |
|---|---|---|---|
| As built | -111.9 (-112.6, -119.9) | -90.0 (-111.9, -90.1) | |
| 10 pF at CT (four MIM units of 35 um) | -108.8 (-112.1, -111.5) | -84.2 (-111.0, -84.3) | the tail's share of F fell from 4.1 to 0.35, but the gate resistors' rose from 0.74 to 4.7 and the pair's from 0.63 to 1.5, the frequency fell by 5 MHz and the slope at fast_hot doubled to -15 MHz/V |
| Amplifier load W = 8 um, L = 16 um | -111.9 (-112.6, -119.7) | -90.4 (-111.9, -90.5) | the amplifier's input noise fell only from 112 to 103 nV/rtHz, while the model's phase margin at Q = 20 and slow_cold fell from 72.1 to 66.0 degrees (model_loop bench) |
| 110 ohm from VDD to the pair's sources | -107.0 (-112.9, -108.3) | -91.9 (-112.1, -91.9) | the sources and the common mode fall together, so the pair's VSD at the peak does not change; the slope moved to +1.1 MHz/V at tt and -6.3 at fast_hot |
| 95 ohm under the tail | -112.2 (-114.4, -116.2) | -90.2 (-113.4, -90.2) | the tail's share of F halved (1.9 at tt), but the loop's term sets fast_hot (-7.7 MHz/V) and slow_cold (-96.2 with +4.8 MHz/V); the park level does not follow, so the start took 174 ns and the 90% point 225 ns at slow_cold against 111 and 77 ns in the model bench of the clean-clone CI of 19a0744, and VTAIL regulates 81 mV higher than the precharge sets it |

The slope changes sign across the corners, so the frequency's maximum against swing sits near the regulated swing at tt only. At fast_hot the pair runs in deep triode at the peak (finding 19 of doc/design_review.rst) and the frequency falls with swing. Holding the pair's VSD at the peak equal over the corners needs a gate bias above the centre tap, a change of the core's interface that is not built.

## CI time

The clean-clone CI of 19a0744 took 1236 s, past the 20 minutes aimed for, while other runs shared the machine. Nearly all of it is the sign-off, whose runs keep the 8 cores full, and the serial steps around it. In the clean-clone CI of 9d6d225 these were the flow (66 s), pytest (63 s) and the planted faults (177 s), where the model_loop fault ran its two tank cases one after the other. pytest now runs beside the sign-off, and model_loop runs its two tanks side by side. The clean-clone CI of bffa022 then took 1142 s, and of 863140e 1119 s.

## Tone injection

The first lock-in of measure/inject.py fitted a straight-line drift beside the tone. Over whole periods that term took up the strong 200 kHz component of the frequency, which the turning point of frequency against swing makes, and passed part of it into the tone (3.11 kHz in place of 3.09 kHz, and 0.3 kHz in an empty 50 kHz bin). The fit now has an offset and no drift term, and a test with a 200 kHz component fails the old fit.

## Band-select bank

- The first band bench asked ngspice for two AC points with `ac lin 2`, which gave one. It now runs eight points from 200 to 550 MHz and takes the first and last.
- At slow_cold ngspice wrote its gmin-stepping notes to stderr in the middle of a printed figure, and the bench lost code 23. The command benches now keep ngspice's stderr in run.err apart from the log they read, and still fail on an error in either.
- The plan's 9 um capacitor unit left the 120 nH tank at 201.5 MHz at code 31 with the MIM 11% low (the review of the bank, doc/design_review.rst). The unit is 10 um.

## COMP and OPEN edge kicks

A look at the inner nodes of a release at fast_hot (the startup deck of the clean-clone CI of 863140e, run in plain ngspice with VDET, VREF, V90, DHOLD, OPEN and the setting lines saved) showed the pins, CT, VTAIL and the references where they belong, but two kicks on logic nodes of aac_bias. As COMP rose at 367 ns, the falling COMPN pulled COMP 134 mV below VSS through its driver's Cgd for about 0.2 ns, because COMP carries only about 3 fF of wire and the qualifier's input. In the same edge the latch node OPEN rose to 31 mV above VDD, and at release it fell to 106 mV below VSS as the latch set. No row judges these nodes. About 50 fF of MIM on each of COMP and OPEN now holds COMP within 27 mV of VSS and OPEN between 54 mV below VSS and 15 mV above VDD in the same run, with OPEN 1.4 ns and COMP 1.4 ns later and READY at the same clock edge (1045 ns).

