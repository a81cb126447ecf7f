Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases was read from the plan and the specification later. Each case that held is below with its fix and the run that now covers it. Figures come from the schematic with estimated wire loads, run by ``signoff sim signoff/aac_osc.toml BENCH --corner CORNER`` or by ``signoff run signoff/aac_osc.toml``. The whole-circuit rows simulate the extracted aac_detect and the schematics of the other blocks.

Findings of the plan review
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At slow_cold, Q = 10, an amplifier that must slew VTAIL up from VSS at 0.4 to 0.75 V/us gives READY at 2.0 to 2.9 us.
     - high
     - VTAIL is parked in power-down at the gate voltage of a tail replica carried by the ISET pin current, and a PDB switch sits in series with the tail, so the amplifier moves VTAIL by its overdrive only. The park level is set lower than planned, see case 1 of the second review.
     - ready_time and ready_swing at every corner, and startup_q6 (startup bench; figures in doc/datasheet_table.md).
   * - 2
     - The detector levels after release and in regulation lie above the input range of a pfet_01v8 pair, and a stale VDET makes COMP falsely high after release.
     - high
     - pfet_01v8_lvt input pairs (aac_amp W = 5.2 um, L = 5 um, body at VDD; aac_cmp L = 1 um) and PMOS headers on the follower drains, so R_L discharges RECT, REPS and the filter in power-down.
     - amp_range bench at tt, slow_cold and fast_hot (input 0.3 to 1.2 V, output steered the right way at every point, least gain 26 dB at 0.3 V and fast_hot); startup at every corner; the pd_pulse bench, where power-down is asserted while the tank oscillates and released again, at tt, slow_cold and fast_hot (READY low in power-down, READY again after the second release, swing back to its first value).
   * - 3
     - A latch clock gate and a clock buffer on the running 50 MHz clock draw about 1 uA in power-down at fast_hot.
     - high
     - CLK is gated at the pin by one sky130_fd_sc_hd__and2b_1 with PD, and every flop is clocked from its output.
     - pd_current and pd_current_with_iset at fast_hot on the routed gate netlist of the logic with CLK running (pd bench).
   * - 4
     - 4 mV of input-referred mismatch over a detector slope near 0.25 gives a sigma/mean of 2.0 to 2.5% against 2%.
     - medium
     - Amplifier pair of 26 um2 each, followers of 20 um2 each, setting-current mirrors of 90 to 160 um2.
     - swing_mismatch, 30 seeded samples at tt (figure in doc/datasheet_table.md, 100 samples in doc/mismatch.md).
   * - 5
     - The board capacitance adds 0.15 pF outside the 3.1 pF and moves the tank to about 255 MHz.
     - medium
     - The floating tank capacitor in benches/tank.spice is 2.91 pF, so that it, the board and the macro's pins make 3.1 pF at tt.
     - function_freq at every corner (figure in doc/datasheet_table.md).
   * - 6
     - At slow_cold, Q = 20, the loop gain doubles and an LPF sized for the Q = 10 crossover leaves 33 to 35 degrees of phase margin.
     - high
     - Crossover near 1.3 MHz at Q = 10 (gm over C_out of 4.3e6 1/s in aac_amp) and LPF poles near 40 MHz.
     - loop_stability and overshoot at every corner, the project's row overshoot_q20 on the step bench at Q = 20, and loop_phase_margin on the loop bench.
   * - 7
     - At slow_cold a VCM of 0.60 V less the follower VGS leaves REPS near 0 V, and at Q = 6 the ISNK sink leaves saturation.
     - medium
     - Pair of W = 192 um at L = 0.15 um, and a setting-current sink of W = 40 um, L = 4 um that saturates near 70 mV.
     - detect_dc bench at slow_cold (VCM 0.662 V and REPS 0.136 V at zero swing); startup_q6 at slow_cold.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a Q = 20 tank the tail starts at the park current and the swing outruns the loop. It reached 2.21 V at tt and 2.34 V at fast_hot, above the 1.98 V rating of the pair's gate oxide.
     - high
     - The ISET replica is 1/60 of the tail, so PARK starts the tail near half its Q = 10 current and the amplifier raises it to what the tank needs.
     - The project's row release_peak_q20 at every corner in the three host cases (startup bench, tank Q of 20).
   * - 2
     - The detector's gain depends on the capacitance at RECT, so the swing on the extracted layout can leave the window while the schematic passes.
     - high
     - aac_detect is drawn (layout/aac_detect.tcl), and signoff/aac_osc.toml simulates its extracted netlist in every whole-circuit row. The first drawing cost 3.4% of swing at tt, and the second, with paired fingers on shared sources and RECT on metal4, costs 1.05%.
     - swing, ready_time and ready_swing at every corner on the extracted detector; signoff/aac_detect.toml (DRC, LVS, extraction, zero-swing offset and setting level).
   * - 3
     - In power-down the macro still sinks the 10 uA ISET current that holds PARK, 11.6 uA in all at fast_hot against 1 uA.
     - high
     - The ISET pin is blocked in power-down and the release precharge of finding 11 restores the bias.
     - The project's row pd_current_with_iset at fast_hot (pd bench, ISET left flowing).

Findings after the first cut
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - COMP pulses high 36 to 62 ns after release, before the swing exists, because ISRC and ISNK take 100 to 200 ns to settle and VREF - REPS is near zero until then.
     - medium
     - The release precharge brings ISRC and ISNK to their levels before the core starts, and COMP is gated by its end. The detector is enabled with the core, so the common-mode step at the start cannot raise COMP, and the comparator sees VDET through one more pole, so VDET cannot overtake V90 when the detector starts.
     - The project's row comp_early (COMP rises before the envelope first reaches 90% of its final value) at every corner in the three host cases (startup bench).
   * - 9
     - REPS follows CT's 2f ripple (84 to 147 mV pp), which leaves 14 to 24 mV pp on VREF and V90 against the 19 mV between them.
     - medium
     - The replica's gates stay on CT, because T1 and T2 carry the same common-mode ripple and the replica must rectify it as the rectifier does (see case D below). VREF and V90 are filtered instead, by 19 kohm and 0.3 pF each between the string and the ports, and aac_lpf was re-sized.
     - The project's rows ripple_vdet, ripple_vref and ripple_v90 (at most 5 mV pp) at every corner; ready_drops at every corner in the three host cases and ready_drops_mismatch in each of the 30 samples (startup and mismatch benches).
   * - 10
     - A gate netlist written by yosys write_spice is miswired.
     - high
     - flow/run.py writes the routed netlist of ready_qual with OpenROAD's write_cdl against the kit's CDL masters, and the pd bench simulates it inside a wrapper with the kit's cell SPICE and CLK running.
     - tests/test_gate_netlist.py checks every instance's node count and supply nets against its master (and fails on a dropped pin, VGND on a signal net and the write_spice pin order). pd_current and pd_current_with_iset at fast_hot on the gate netlist (pd bench).
   * - 11
     - After a long power-down the ISET node has discharged through its diode and the tail is off at release.
     - high
     - aac_bias precharges the ISET node's mirror lines and VTAIL with boost units that are copies of the same mirrors, ends when three current comparisons agree (ISRC against the ISET node, ISNK against ISRC, VTAIL against ISRC), and only then closes the core switch.
     - The project's rows precharge_time (at most 300 ns) and precharge_vtail (at most 40 mV) at every corner, from the state that 1 ms of power-down leaves (precharge bench); ready_time and ready_time_hosts.
   * - 12
     - The release benches never see a blocked pin resting at the host's supply with 0.3 pF of route, nor a start from the decayed state.
     - medium
     - benches/tank.spice gives the ISET source a PMOS host mirror on its own 1.8 V supply with 0.3 pF on the pin, which the bench can stop. The startup bench has three host cases: ISET left flowing, ISET stopped in power-down and restarted 100 ns after PD falls, and a 1 us PD pulse from regulation.
     - release_peak_q20 in the three host cases, and the project's rows ready_time_hosts and ready_swing_hosts (startup bench).
   * - 13
     - The phase-margin budget does not give the overshoot that it claims, and the first cut overshot by more than 10% at Q = 20 and slow_cold.
     - medium
     - A resistor of about 6.7 kohm in series with the amplifier's compensation capacitor (3.7 pF) sets a zero near 6.4 MHz, and the crossover is 1.1 MHz at Q = 10 and tt.
     - The project's rows overshoot_q20 (at most 10%) at every corner (step bench) and loop_phase_margin (at least 60 degrees at Q = 20, at every corner, loop bench), and loop_crossover_q10 at tt.
   * - 14
     - With bond wires of 1.5 nH or more the pair oscillates at 3.6 to 4.8 GHz in the loop of the bond wires and the pads, and the loop regulates that mode.
     - high
     - A res_high_po of about 715 ohm in each cross-coupled gate path sets a pole near 1 GHz with the gate capacitance, so the pair's differential conductance is positive from 2.5 to 6 GHz.
     - The project's rows swing_package, tank_swing_package and freq_package at every corner with three packages (2 nH and 0.5 pF, 2 nH and 1 pF, 1 nH and 1 pF), startup bench.
   * - 46
     - Whole-macro runs saving every MOSFET showed devices of aac_bias, aac_amp and aac_tank beyond 1.98 V at release and through power-down.
     - high
     - None yet; the documents name them as failing.
     - Not covered; device_rating_stress in signoff/pending.

Review of the changes to the plan
---------------------------------

The changes above (the reference filters, the pin block and release precharge, the gate resistors, the loop compensation and the host and package benches) were read by one reviewer who had no part in them, with the specification and architecture.md. The reviewer worked the cases by hand and with small decks of stand-in devices, not with the project's netlists.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A
     - An NMOS switch at the ISET pin with its gate at VDD has little drive at slow_cold, because its source sits on the ISET diode. At L = 0.15 um it passes 3 to 5 uA of 10 uA at W = 1 to 2 um, which moves the target.
     - medium
     - The switch is an lvt NMOS of W = 8 um, L = 0.5 um.
     - The swing rows at slow_cold; the host mirror's output matches its reference within 0.3% at every corner in the startup bench.
   * - B
     - Senses that compare copies of one mirror agree at any level, also with no pin current, so the precharge could end before a host that restarts ISET late.
     - medium
     - None in the circuit. The boost units are copies of the ISET node, so with the node decayed they carry almost nothing and the senses cannot agree within the host's restart time. The harder host case restarts ISET 100 ns after PD falls.
     - ready_time_hosts, comp_early and release_peak_q20 at host case 1 (startup bench, every corner).
   * - C
     - With a zero resistor in series with the compensation capacitor, a precharge that brings the OTA's output node to PARK leaves the capacitor's plate behind, and VTAIL falls back after release.
     - medium
     - None in the circuit. An NMOS switch that shorted the zero resistor while the amplifier was parked was tried, and it raised VTAIL's error at the end of the precharge from 30 to 41 mV at tt (the boost then has 3.7 pF more to settle), so it was removed. The plate's lag is inside the error that the row measures.
     - precharge_vtail at every corner (precharge bench, 30 mV at tt against 40 mV).
   * - D
     - Filtering the replica's gates removes the cancellation of the DC shift that CT's common-mode ripple gives the rectifier, about 1 to 3% of swing.
     - low
     - As found. The replica's gates are back on CT, and VREF and V90 are filtered instead (finding 9).
     - The swing rows at every corner, and the measured cost of the gate filter recorded in doc/failures.md.

Findings of the third review
----------------------------

Every row of the specification was met when three reviewers who had no part in the design read the netlists, benches, layout and documents and ran benches on copies of the project. Findings 17 to 19 (phase noise and the pair's headroom) follow in their own section. Findings 22 and 23 (the detector's redraw) are not covered here and stay open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - With no tank, T1 and T2 float above VDD while the tail holds CT low, so the detector reads a large swing and READY rises 0.84 us after release at tt. CT open does the same.
     - high
     - aac_tank filters T1, T2 and CT through equal 500 kohm, 50 fF sections and compares each end with the centre tap. A sense that conducts while the detector runs sets a latch, cleared only by PD, and TOK gates COMP in aac_bias. The check costs 1 Mohm across the tank, 0.39% of R_p at Q = 20.
     - The project's row ready_without_tank (notank bench, no tank, CT open and T1 open, at every corner).
   * - 16
     - At fast_hot the follower headers open while the tank still sits at VDD, the followers' charge lifts T1, T2 and CT above VDD and the core switch closes with about 2.3 V across it.
     - high
     - The headers open from a latch (OPEN in aac_bias) that a sense on CT sets once CT has come down from VDD after PDB rises. CT is held at VDD through the precharge, because the precharge's edges kicked the floating tank above the supply. The core switch gate has 1 pF of its own against CT's ripple, and the follower headers are wider and 0.18 um long.
     - The project's rows device_excess (largest voltage across two terminals of the core switch, tail, pair and followers, less the supply, at most 20 mV), pin_high and pin_low (at most 300 mV) at every corner, in the host cases, at Q = 6 and 20 and with the three packages (startup bench). At power-down from regulation the core switch opens over about 30 ns and the headers close over about 150 ns, so the tank rings down first (doc/failures.md).
   * - 20
     - VTAIL jumps by 91 to 99 mV through the tail's Cgd as the core switch closes, after precharge_vtail has sampled it.
     - medium
     - precharge_vtail now takes VTAIL's largest error over the 50 ns after PDB rises. VTAIL has 1 pF of its own, the compensation is rescaled to 2.7 pF with 12.9 kohm to hold the crossover and the margin at ss with low passives, and a switch across the zero resistor charges the compensation during the precharge, so VTAIL does not sag towards a lagging ZERO once the core starts.
     - precharge_vtail at every corner (precharge bench); loop_phase_margin and loop_crossover_q10 (loop bench).
   * - 21
     - With the ISET pin open the precharge's sense nodes float, and SS drifted 0.415 V in 2.5 us at fast_hot.
     - low
     - An off device of minimum length on each sense node (SS, SK, SV) leaks towards "not ready", far below the sense currents.
     - ``make iset-open``, a 1 ms power-down and release at fast_hot with the pin open, recorded in doc/iset_open.md (outside CI).
   * - 24
     - A clean clone took 30.5 minutes in ``.ci/run``, and ``make run`` started twelve start-up runs.
     - medium
     - The whole-circuit decks use the trapezoidal rule with steps of at most 60 ps, which keeps the swing within 0.02% and READY within the same clock cycle. ``make run`` runs the specification's case alone and prints a short table.
     - ``.ci/run`` prints its own elapsed time; the README gives the CPU time of a start-up run.
   * - 25
     - circuit_model_compensation was caught on the transistor loop bench only, so CI never showed the model's figure move.
     - medium
     - A short command bench, model_loop, prints the model's crossover at Q = 10 and phase margin at Q = 20 from block runs, and the fault is aimed at the row model_loop_crossover.
     - The fault entry of circuit_model_compensation (model_loop bench at every corner).
   * - 26
     - The documents quoted first-cut figures (READY time, mismatch, frequency, overshoot) and called the tail 120 times its replica.
     - low
     - Each figure is given once, in the datasheet table with the run that made it, and the documents point to the rows. The tail is 60 times the replica.
     - doc/datasheet_table.md and the README.

Phase noise and the pair's headroom
-----------------------------------

These three findings of the third review concern the phase-noise estimate. The estimate is now built as the findings ask, and the stretch rows it feeds are still missed, so findings 17 and 19 stay open in signoff/pending with their figures.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The estimate left out the amplitude loop. The loop's noise at the comparison of VDET with VREF moves the swing, and the swing moves the frequency.
     - high
     - The model bench adds the loop's term: .noise at 100 kHz of VDET - VREF at each frozen state, the amplifier's input noise from its own bench, and the tail current's noise, through the loop's transfer and the detector slope, times the swing-to-frequency slope from three runs of the blocks at and 0.05 V either side of the regulated swing. The slope turned out to be the weak point, and a whole-circuit run with a 100 kHz tone at VREF checks the chain once.
     - phase_noise at tt and the project's stretch rows phase_noise_corners and phase_noise_tt_aim (model bench), with the thermal and loop terms, the slope and the comparison noise by group printed at every corner; ``make injection``, recorded in doc/injection.md (outside CI). Still open: the loop's term sets the total at slow_cold and fast_hot.
   * - 18
     - F came from .noise at zero swing, where the tail is common mode and the gate resistors looked dominant.
     - high
     - .noise at 32 instants through one period of the running blocks (core, detector with its filter, tank check, bias), each node held at its value, weighted by the tank's sensitivity (dV/dt squared), with F split into pair, gate resistors, tail, core switch, detector, tank check, setting lines and the host's source. 16 and 64 instants give F within 2% of 32. A capacitor at CT, which the review proposed, moved the noise from the tail to the gate resistors and the pair and raised F (doc/failures.md), and is not built.
     - The model bench's noise_factor and noise_factor_GROUP figures at every corner, and tests/test_pnoise.py.
   * - 19
     - The pair runs in deep triode at fast_hot, and the swing-to-frequency slope triples.
     - medium
     - Not fixed. The slope is printed at every corner, and the attempts in doc/failures.md show that a resistor at the pair's sources does not change the pair's VSD at the peak. A gate bias above the centre tap would, and it is a change of the core's interface that needs a review before it is built.
     - swing_to_freq_mhz_per_v of the model bench at every corner; phase_noise_corners in signoff/pending.

Review of the tank check and the header release
-----------------------------------------------

The tank-present check and the release order above were read before they were built by one reviewer who had no part in them, with the specification and the plan alone. The reviewer worked by hand from the kit's model files and single-device DC sweeps, and ran no transient of the oscillator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - E
     - A CT sense of pfet_01v8 at L = 0.5 um and 1 uA needs 1.14 V of VSG at slow_cold, more than CT ever falls, so the headers would never open and READY would never rise.
     - high
     - The sense is a pfet_01v8_lvt, W = 4 um, L = 0.35 um, at 1 uA, which trips with less VSG than the pair's.
     - ready_time at every corner and the device_excess rows (startup bench).
   * - F
     - With the sense's sink off before the precharge ends, its drain floats, so the latch could set before PDB rises and open the headers on a tank still at VDD.
     - high
     - The sense node is held low until DONE, its sink runs only from DONE, and its supply is switched off until DONE. The last also removed a 1.5 uA path through the sense when CT sags in power-down.
     - device_excess at every corner; pd_current at fast_hot.
   * - G
     - With T1 open, the amplitude loop cuts the tail until the average of T1 and T2 sits only about 0.2 V above CT, inside the threshold of a sense with its source on CT, and READY rises. The first build showed this at tt (READY high with T1 open).
     - medium
     - Each end is compared with the filtered centre tap, and a miss is latched while the tail still runs near its park current, before the loop can cut it.
     - ready_without_tank with T1 open at every corner (notank bench).
   * - H
     - With no tank the check's sense sees up to 2.1 V of VGS, above the devices' rating, and the new devices are outside the device-voltage rows.
     - low
     - None. This is a fault case of the board, which the check exists to flag, and it is not a case of operation.
     - Not covered.

Review of the band-select bank
------------------------------

The band select adds a block (aac_band), five pins and a power-down mode of the bank, so its plan was reviewed before aac_band was built. One reviewer who had no part in it read the specification and the build plan alone and worked failing cases for about fifteen minutes, by hand and with plain ngspice runs of single devices and of the bank alone (no core, tank or logic). Findings 27 to 31 of the plan's earlier review are in architecture.md and are met by the plan (five bits, mid-supply bias of the off plates, the CT hold in power-down, 0.75 kohm at the bottom of every band, the ripple at the lowest code). The bank is built and judged alone on the band bench so far, and the parts that join it to the macro stay open in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - I
     - At release CT falls by the pair's VSG (0.76 to 1.11 V), and through the bank's capacitors it drives the plates 0.6 to 0.8 V below VSS, with 2.5 to 2.7 V from an on switch's gate to its plate. The plates recover through 1 Mohm and 2.6 pF, longer than the READY budget.
     - high
     - Each plate's bias resistor has an nfet across it, closed by a HOLD input while PD is high and until CT has settled after release, so the step lands on the capacitors while the plates sit at their bias.
     - The bypass is in aac_band. HOLD from aac_bias and the switch-stress row are not built (band_pins, band_switch_stress in signoff/pending). With HOLD closed a bit's two plates meet at its bias driver through the two bypass switches. A plain ngspice run of benches/band.spice with HOLD high gave a Q of 1.3 at 200 MHz at code 0, about 6 kohm across the tank, so HOLD must open as soon as CT has come down, before the swing grows (band_pins). A driver for each plate would not help, because any low-impedance hold of a plate puts its capacitor and the hold's resistance across the tank.
   * - J
     - At power-down entry with the MSB off, its plate rises to 2.0 to 2.2 V with its gate at VSS as the tank's common mode is pulled up.
     - medium
     - The same bypass closes on the rising edge of PD, and the CT pull-up is to be slower than the tank's ring-down.
     - band_pd (not built).
   * - K
     - A code change in power-down charges about 10 pF of plates through the 5 Mohm of the mid-supply divider, about 0.2 ms to settle.
     - medium
     - A minimum power-down time after a code change and after power-up is to be stated in the datasheet and judged on band_pd.
     - band_pd (not built).
   * - L
     - With MIM 11% low the 120 nH tank reached only 201.5 MHz at code 31 with 9 um units.
     - medium
     - 10 um units. The band bench at the sign-off corners already spans the kit's MIM spread: fast_hot gives the bank of the kit's ll section (2.79 pF at code 31) and slow_cold that of hh (3.63 pF). A plain ngspice run of benches/band.spice with the ll and hh sections gave 191.97 and 179.29 MHz at the bottom, 600.2 and 599.8 MHz at the top, and steps of at most 1.86 and 2.44%.
     - band_low_bare, band_low_package and the other band rows at every corner (band bench).
   * - M
     - A tank's R_p taken at its code-0 frequency tests the low codes at a Q of 13 to 14.5.
     - medium
     - R_p is to follow each code's frequency in the startup bench.
     - band_startup (not built).
   * - N
     - Whether 2.2 pF counts the pins, the bank and the pads decides the 550 MHz coverage (541.5 MHz if not).
     - medium
     - 3.1 and 2.2 pF are totals at code 0 at tt, and each floating capacitor is cut by the board, the rest of the macro, the bank's 0.162 pF and, with the package, half a pad.
     - band_high_bare and band_high_package (band bench).
   * - O
     - The bank's off capacitance, 0.165 to 0.176 pF, takes 40 to 44% of the 0.4 pF pin budget, and a netlist without junction areas reads 0.134 pF.
     - medium
     - The switches carry their junction areas, and the band bench prints bank_c_off_pf. The macro's total (0.128 pF estimated for the rest) is about 0.29 pF.
     - The band bench's bank_c_off_pf; a pin-capacitance row on the drawn macro is not built.
   * - P
     - The kit's resistor lumps its substrate capacitance at the ends, so 1 Mohm of high poly looks far lighter on the tank than it is (89 kohm differential at 260 MHz when split in ten).
     - low
     - Each bias resistor is 1 Mohm of xhigh poly, with a sixth of the capacitance, in four pieces, so that the AC run sees its loss (Q of 57 at 200 MHz at code 0 at tt, about 280 kohm differential).
     - The band bench's Q at code 0.
   * - Q
     - Bank Q at 550 MHz with every bit on was 53.7 at ss and 85 C with the MSB at 256 um, leaving 0.3 ohm for its wiring.
     - low
     - The switches are 20% wider (MSB 320 um): 67.3 at slow_cold, 72.2 at fast_hot and 76.2 at tt.
     - band_bank_q at every corner; on the drawn bank later.
   * - R
     - A PMOS whose gate is PD conducts while PD is low.
     - low
     - The CT pull-up is to be driven by the inverted PD.
     - band_pins (not built).
   * - S
     - The plan named both the band bits and the switch plates B0 to B4.
     - low
     - The bits are BAND0 to BAND4 and the plates P and N.
     - netlist/aac_band.spice.
