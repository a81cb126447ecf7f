Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, and a second set of cases was read from the plan and the specification later. Each case that held is below with its fix and the run that now covers it. Figures come from the schematic with estimated wire loads, run by ``signoff sim signoff/aac_osc.toml BENCH --corner CORNER`` or by ``signoff run signoff/aac_osc.toml``. Nothing here has been run on an extracted layout yet.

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
     - ready_time and ready_swing at every corner; the startup bench at slow_cold gives READY at 0.88 us (Q = 10) and 1.04 us (Q = 6).
   * - 2
     - The detector levels after release and in regulation lie above the input range of a pfet_01v8 pair, and a stale VDET makes COMP falsely high after release.
     - high
     - pfet_01v8_lvt input pairs (aac_amp W = 5.2 um, L = 5 um, body at VDD; aac_cmp L = 1 um) and PMOS headers on the follower drains, so R_L discharges RECT, REPS and the filter in power-down.
     - amp_range bench at tt, slow_cold and fast_hot (input 0.3 to 1.2 V, output steered the right way at every point, least gain 26 dB at 0.3 V and fast_hot); startup at every corner; the pd_pulse bench, where power-down is asserted while the tank oscillates and released again, at tt, slow_cold and fast_hot (READY low and COMP below 15 nV in power-down, READY again 0.79 to 0.87 us after the second release, swing back to its first value).
   * - 3
     - A latch clock gate and a clock buffer on the running 50 MHz clock draw about 1 uA in power-down at fast_hot.
     - high
     - CLK is gated at the pin by one sky130_fd_sc_hd__and2b_1 with PD, and every flop is clocked from its output.
     - pd_current at fast_hot (0.39 uA with the d_cosim view of the logic). The routed gate netlist is not built, so its leakage is not counted yet (listed in signoff/pending).
   * - 4
     - 4 mV of input-referred mismatch over a detector slope near 0.25 gives a sigma/mean of 2.0 to 2.5% against 2%.
     - medium
     - Amplifier pair of 26 um2 each, followers of 20 um2 each, setting-current mirrors of 90 to 160 um2.
     - swing_mismatch, 30 seeded samples at tt (sigma over mean 1.84%).
   * - 5
     - The board capacitance adds 0.15 pF outside the 3.1 pF and moves the tank to about 255 MHz.
     - medium
     - The floating tank capacitor in benches/tank.spice is 2.91 pF, so that it, the board and the macro's pins make 3.1 pF at tt.
     - function_freq at every corner (259.8 MHz at tt).
   * - 6
     - At slow_cold, Q = 20, the loop gain doubles and an LPF sized for the Q = 10 crossover leaves 33 to 35 degrees of phase margin.
     - high
     - Crossover near 1.3 MHz at Q = 10 (gm over C_out of 4.3e6 1/s in aac_amp) and LPF poles near 40 MHz.
     - loop_stability at every corner, overshoot at every corner, and the step bench at Q = 20, which gives 14.4% overshoot at slow_cold (the project's row overshoot_q20) and under 0.5% elsewhere.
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
     - The ISET replica is 1/60 of the tail, so PARK starts the tail near half its Q = 10 current and the amplifier raises it to what the tank needs. The peak is now 1.14 to 1.47 V over the three corners.
     - The project's row release_peak_q20 at every corner (startup bench, tank Q of 20).
   * - 2
     - The detector's gain depends on the capacitance at RECT, so the swing on the extracted layout can leave the window while the schematic passes.
     - high
     - aac_detect is to be drawn and get a configuration of kind analog whose startup bench runs the whole circuit with the extracted detector and holds swing, ready_time and ready_swing at every corner.
     - Not built yet; listed in signoff/pending under aac_detect_layout.
   * - 3
     - In power-down the macro still sinks the 10 uA ISET current that holds PARK, 11.6 uA in all at fast_hot against 1 uA.
     - high
     - None yet. Stopping ISET in power-down needs a VDD-fed precharge of VTAIL to the replica level after release.
     - The project's row pd_current_with_iset at fast_hot, open in signoff/pending.
