# aac_osc

aac_osc is a SKY130 hard macro that sustains an off-chip, centre-tapped LC tank at 260 MHz and holds its differential swing at 0.8 V peak with an automatic amplitude control loop. It is the IF local oscillator of a receiver chip. A PD input powers it down, and a READY flag rises a fixed number of clock cycles after the swing is established. Every device is a 1.8 V device of sky130_fd_pr, and the macro runs from 1.62 to 1.98 V and -40 to 85 C with no trim.

```
            VDD
             |
   T1 ---+--[aac_core: pfet_01v8 cross-coupled pair]--+--- T2      off-chip tank between T1, T2, CT
         |                                            |
         +--> [aac_detect: rectifier T1,T2 -> RECT] <--+
                        replica at CT -> string -> filtered VREF, V90
   CT ----[aac_core: PDB switch, nfet_01v8 tail, gate VTAIL]--- VSS
   RECT -> [aac_lpf] -> VDET
   VREF, VDET -> [aac_amp 5T OTA] -> VTAIL
   VDET, V90  -> [aac_cmp with hysteresis] -> COMP -> [ready_qual, CLK, PD] -> READY
   ISET, PD -> [aac_bias: pin block, release precharge] -> PARK, amplifier and comparator bias,
                                                           setting-current lines, PDB, HOLD, COMP gate
   CT -> [aac_bias: CT sense, OPEN latch] -> DHOLD (follower headers)
   T1, T2, CT -> [aac_tank: tank-present check] -> TOK (COMP gate)
```

## How it works

The PMOS pair's current flows through the two tank halves and returns from the centre tap CT through a power-down switch and the NMOS tail, whose gate VTAIL is driven by the error amplifier. A res_high_po of about 715 ohm in each cross-coupled gate path leaves the pair its gain at 260 MHz but none at 2.5 to 6 GHz, where bond wires and pads would otherwise start a second oscillation. A full-wave rectifier of two source followers (gates at T1 and T2) gives RECT, whose average rises with the swing, and a two-pole filter turns it into VDET. A replica of the rectifier with both gates at CT gives REPS, the level that RECT would have at zero swing. The setting current I_SET, copied from the ISET pin, flows down a string of ten resistor units to REPS and is taken out again at REPS, so the top of the string sits I_SET R_SET above the zero-swing level and the tap one unit lower. REPS carries CT's 2f ripple, as RECT does, so an RC of 19 kohm and 0.3 pF between the string and each of VREF and V90 removes it. The amplifier holds VDET at VREF. Because I_SET comes from a reference voltage across a resistor of the same kind on the host chip, the swing follows resistor ratios only.

The comparator raises COMP once VDET passes V90. The ready qualifier synchronises COMP in two flops and raises READY after 32 cycles of the 50 MHz CLK, so READY follows COMP by 34 cycles (0.68 us). PD, or a synchronised low COMP, clears READY.

In power-down every branch fed from VDD is off, the ISET pin is blocked, the follower drains are opened so that RECT, REPS and VDET discharge, and VTAIL is parked at PARK, the gate voltage of a 1/60 replica of the tail. With the pin blocked, the ISET node slowly discharges through its own diode, and PARK and VTAIL follow it.

When PD falls, aac_bias first runs a release precharge. Boost units, which are copies of the same mirrors, bring the setting-current lines ISRC and ISNK and VTAIL to their levels, and the precharge ends when three current comparisons agree (ISRC against the ISET node, ISNK against ISRC, VTAIL against ISRC). Through the precharge CT is held at VDD, so that its edges cannot kick the floating tank above the supply, and the compensation capacitor of aac_amp is charged with VTAIL through a switch across its zero resistor. Only then does the core switch close and the amplifier start. The tail then conducts near half its Q = 10 current at once, the common-mode step starts the tank, and the amplifier moves VTAIL only by the remaining overdrive. VTAIL has 1 pF of its own, which holds it against the tail's Cgd as the switch closes. The park level is low enough that a Q = 20 tank never passes the 1.98 V rating of the pair's gate oxide on the way up.

The follower headers of aac_detect open only once a sense on CT has seen the tail pull the tank down from VDD, which sets the OPEN latch (cleared by PD). Opened earlier, the followers would turn on with the tank still at VDD and their charge would lift T1, T2 and CT above the supply. COMP passes to the qualifier only while OPEN is set and aac_tank reports a tank. aac_tank filters T1, T2 and CT through equal 500 kohm and 50 fF sections and compares each end with the centre tap. With the tank attached the inductor holds all three at one DC level. With no tank, CT open or one end open, the tail pulls CT down while an end stays near VDD, a sense conducts, and a latch cleared only by PD holds COMP low, so READY never rises. The check loads the tank with 1 Mohm, 0.39% of R_p at Q = 20.

At power-down the core switch opens over about 30 ns and the follower headers close over about 150 ns, so that the tank rings down while the tail still holds its common mode, and no device sees more than the supply as the macro stops.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| T1, T2 | analog | tank ends |
| CT | analog | tank centre tap, tail current return |
| ISET | analog input | setting current, 10 uA nominal, blocked in power-down |
| PD | digital input | power-down, active high, asynchronous |
| CLK | digital input | 50 MHz qualifier clock, may run in power-down |
| READY | digital output | swing established, low in power-down |

The host must derive ISET from a band-gap voltage across a res_high_po resistor (1.2 V across 120 kohm in the testbenches), so that the swing follows resistor ratios only. The host may leave ISET flowing in power-down or stop it and restart it with PD low, because the macro blocks the pin while PD is high. The testbenches drive the pin from a PMOS mirror on its own 1.8 V supply with 0.3 pF of route. Hold PD high while VDD ramps up, because the precharge latch of aac_bias is cleared only by PD.

The tank's floating capacitor must be chosen so that it, the board capacitance and the macro's pin capacitance make 3.1 pF (2.91 pF with 0.3 pF of board capacitance per pin). Pads on the chip side of the bond wires count too, by half a pad's capacitance (2.41 pF with 1 pF pads).

## Results

The datasheet, doc/datasheet.md, is the user guide, and doc/datasheet_table.md lists every row with its limit, worst result, corner and source. The main figures below come from `signoff run signoff/aac_osc.toml` (the whole sign-off, as `make test` runs it) in CI on a clean clone of commit 40112b4, over tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.98 V, 85 C, resistors and capacitors low). aac_detect is the extracted layout in every whole-circuit run, and the other blocks are schematics with estimated wire loads and junction areas. The logic is the d_cosim view of rtl/ready_qual.sv, except in the pd bench, which simulates its routed gates. Every row is met and both configurations give SIGNOFF PASS. The stretch phase-noise figure is not met (-108.7 dBc/Hz against -112, model estimate).

| Figure | Limit | Result | Worst at | Bench | Source | Run |
|---|---|---|---|---|---|---|
| Swing, Q = 10 | 0.70 to 0.90 V | 0.798 to 0.850 V | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Swing at tt | 0.70 to 0.90 V | 0.821 V | tt | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Swing deviation over Q = 6 and 20, tt | at most 5% (stretch 3%) | 0.89% | tt | qsweep | schematic, extracted aac_detect | CI, 40112b4 |
| Swing sigma over mean, 30 samples | at most 2% | 1.30% (1.12% on 100 samples) | tt | mismatch | schematic, extracted aac_detect | CI, 40112b4; 100 samples: `make mismatch-long` (doc/mismatch.md) |
| READY after release | at most 2 us | 1.08 to 1.16 us | slow_cold | startup | schematic, extracted aac_detect | CI, 40112b4 |
| READY, ISET restarted 100 ns after release, and after a 1 us PD pulse | at most 2 us (own row) | 0.97 to 1.32 us | slow_cold | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Swing error at READY | at most 5% | 0.08% (0.10% in the host cases) | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| COMP rises before the swing, READY drops | 0 (own rows) | 0, 0 in every host case and sample | | startup, mismatch | schematic, extracted aac_detect | CI, 40112b4 |
| Overshoot after a 10% ISET step | at most 20% | 0.35% | fast_hot | step | schematic, extracted aac_detect | CI, 40112b4 |
| Overshoot after a 10% ISET step, Q = 20 | at most 10% (own row) | 0.48% | slow_cold | step | schematic, extracted aac_detect | CI, 40112b4 |
| Envelope ripple after the steps, Q = 20 | at most 2% | 0.10% | fast_hot | step | schematic, extracted aac_detect | CI, 40112b4 |
| Phase margin, Q = 20 | at least 60 degrees (own row) | 69.2 degrees | slow_cold | loop | schematic | CI, 40112b4 |
| Crossover, Q = 10, tt | 1 to 1.5 MHz (own row) | 1.10 MHz | tt | loop | schematic | CI, 40112b4 |
| Settled swing, Q = 6 | at least 0.70 V | 0.795 V | slow_cold | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Frequency | 250 to 270 MHz | 253.7 to 259.0 MHz | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Swing at the pins and across the tank, three packages | 0.70 to 0.90 V (own rows) | 0.800 to 0.853 V, 0.795 to 0.848 V | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Frequency, three packages | 250 to 270 MHz (own row) | 251.1 to 255.7 MHz | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| 2f ripple on VDET, VREF, V90 | at most 5 mV pp (own rows) | 4.09, 1.81, 1.66 mV | fast_hot, tt | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Power-down current, VDD and ISET pin, clock running | at most 1 uA | 0.300 uA | fast_hot | pd | schematic, routed gates of the logic | CI, 40112b4 |
| READY against the reference model, unknown outputs after reset | 0 | 0, 0 | | logic | RTL in Icarus | CI, 40112b4 |
| Model swing against the transistors | at most 5% | 0.39 to 0.63% | tt | model | model against schematic, extracted aac_detect | CI, 40112b4 |
| Phase noise at 100 kHz (stretch) | at most -112 dBc/Hz | -108.7 dBc/Hz, not met | tt | model | model, estimate from .noise | CI, 40112b4 |
| Setup and hold slack, slow and fast, routing violations | at least 0 ns, 0 | 2.834 ns, 0.094 ns, 0 | | flow | routed layout of the logic, OpenROAD parasitics | CI, 40112b4 |
| Peak swing after release, Q = 20, three host cases | at most 1.98 V (own row) | 1.07 to 1.29 V | fast_hot | startup | schematic, extracted aac_detect | CI, 40112b4 |
| Release precharge after 1 ms of power-down | at most 300 ns (own row) | 98 to 118 ns | slow_cold | precharge | schematic | CI, 40112b4 |
| VTAIL against PARK at the end of the precharge | at most 40 mV (own row) | 26 mV | tt | precharge | schematic | CI, 40112b4 |
| Active power, Q = 10 | at most 3.6 mW | 1.22 mW | tt | startup | schematic, extracted aac_detect | CI, 40112b4 |

CI, 40112b4 is `signoff run` of both configurations in `.ci/run` on a clean clone of that commit. The power-down row simulates the routed gate netlist of the logic (build/ready_qual.cdl, written by `make flow`) with the kit's cell SPICE and CLK running at 50 MHz. The logic adds about 8 nA at fast_hot to the 0.292 uA of the d_cosim view, which draws nothing. What is not met stands in signoff/pending: the stretch phase-noise figure and the detector's offset at one crossing outside the sign-off corners (doc/crossings.md).

![Start-up at tt](doc/startup_tt.png)

![Envelope after ISET steps](doc/step_envelope.png)

Both plots were drawn by doc/plots.py (`make plots`, which needs matplotlib) from startup and step runs of the first-cut schematic, before the precharge, the drawn detector and the re-sized loop. They have not been redrawn since.

## Layout of aac_detect

aac_detect is drawn by layout/aac_detect.tcl, a Magic script that places the PDK's devices through `magic::gencell` and wires them with explicit boxes. `make layout` writes build/layout/aac_detect.mag and aac_detect.gds in about a second. The follower, resistor and copy sizes are variables at the top of the script. `signoff run signoff/aac_detect.toml` checks DRC, LVS and extraction, and simulates the extracted block loaded by aac_lpf in benches/detect_offset.spice. The layout of aac_detect in signoff/aac_osc.toml makes every whole-circuit bench use the extracted detector, so netlist/aac_osc.spice no longer holds wire loads for it.

![aac_detect layout](doc/aac_detect_layout.png)

The picture is drawn from the GDS by doc/layout.py (`$PYTHON_EXE doc/layout.py` after `make layout`). The parts that set the swing are matched as follows.

- The rectifier followers XF1 and XF2 (A) and the replica followers XF3 and XF4 (B) are sixteen fingers of W = 5 um and L = 1 um in one row, with a dummy finger at each end. The fingers sit in pairs that share a source, and the pairs run ABBA BAAB, each pair holding one finger of each follower on its side. Every follower's centroid is at the centre of the row, and the rectifier and replica have equal second moments. RECT runs on metal4 over its four source columns, with 8.8 fF of wiring.
- The 34 resistor units and two dummies form one array of equal units. The rectifier and replica loads alternate unit by unit in two groups of twelve, mirrored about the centre, and the ten string units sit in the middle.
- The reference filters XRFT (V90) and XRFR (VREF) lie end to end above the array, mirrored about the centre, and their capacitors XCFT and XCFR sit in the two top corners.
- The sink copy XMSNK is left of the followers and the source copy XMSRC is right of them, in one well with the headers XHR and XHP. Each copy is drawn as single fingers of W = 10 um with a dummy finger at each end.
- A p-tap ring surrounds the block. Tap strips beside and below the follower row and above the sink copy keep every n-diffusion within the 15 um of the latch-up rule LU.2.

Every port is labelled on metal in the top cell, and so is REPS, which the offset bench probes.

| Label | Layer | Where |
|---|---|---|
| T1, T2, CT | metal2 | gate tracks below the follower row |
| ISRC, ISNK, PD | metal2 | gate tracks of XMSRC, XMSNK and the headers |
| RECT | metal4 | over the rectifier's source columns |
| REPS | metal2 | source track above the follower row |
| VREF, V90 | metal4 | risers to the filter capacitors |
| VDD | metal2 | track across the well |
| VSS | metal1 | guard ring |

The detector's own rows hold on the extracted block at every corner (`signoff run signoff/aac_detect.toml`). The bench sets T1, T2 and CT from a PMOS diode at the pair's current density, which gives the zero-swing common mode of the core at each corner, and takes ISRC and ISNK from the diodes of aac_bias fed from a reference across the kit resistor.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Zero-swing offset, RECT - REPS | -3 to 3 mV | -0.17 mV | -2.90 mV | 0.24 mV |
| Setting level, VREF - REPS | 0.18 to 0.20 V | 0.191 V | 0.191 V | 0.191 V |
| Area | | 3883 um2 | | |
| Extracted wiring capacitance | | 231.7 fF | | |

Note that the offset at slow_cold is within 0.1 mV of its limit (-2.70 mV on the schematic). At slow_cold REPS is 0.135 V, so the sink copy XMSNK works with far less drain voltage than its diode and takes less than the source copy gives, and the difference flows in the replica load.

The drawn detector lowers the swing by about 1% against its schematic at tt (0.804 V against 0.812 V, `signoff sim signoff/aac_osc.toml startup --corner tt`, before the amplifier and comparator were re-sized), because its extracted capacitance at RECT holds RECT nearer the peaks and raises the detector's gain.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command that judges every row of signoff/aac_osc.toml and signoff/aac_detect.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make run` | draws aac_detect, then simulates the specification's start-up case alone (tt, Q = 10, bare tank, ISET flowing) into build/run and prints swing, frequency, READY time and power |
| `make layout` | draws aac_detect into build/layout/ |
| `make test` | runs the project's own tests, then `signoff run` whole on each configuration in signoff/ |
| `signoff sim signoff/aac_osc.toml BENCH --corner tt,slow_cold,fast_hot` | runs one bench at the named corners |

`make test` takes about 20 minutes on 8 cores. A whole sign-off of aac_osc runs 33 startup, 6 step, 30 mismatch, 4 loop, 3 precharge, 3 model, one qsweep, one pd, one logic and one flow run. The wall time of one run of each bench, with 8 runs sharing the 8 cores of this project's machine, is below.

| Bench | Simulated | Wall time of one run |
|---|---|---|
| startup | 2.5 us (3.5 us with the PD pulse) | 134 s on average, 175 s at most |
| step | 3 us | 138 s |
| qsweep | 1.4 us, three analog cores | 238 s |
| loop | 1.3 us and an AC sweep | 94 s |
| mismatch | 1.2 us | 56 s |
| pd | 1.5 us, gate netlist of the logic | 56 s |
| model | block benches and one 1.5 us whole-circuit run | about 4 minutes |
| model_loop | core, detector and amplifier block runs at Q = 10 and 20 | about 55 s |
| flow | place and route of ready_qual | about 50 s |
| precharge | 1 ms of power-down, then the release | 11 s |

The whole-circuit transients (startup, step, qsweep, mismatch, pd_pulse, loop and the model's model_osc.spice) integrate with the trapezoidal rule and steps of at most 60 ps, which each deck sets over the configuration's gear. Against gear at 20 ps this lowers the frequency by 0.04% (0.11 MHz at tt) and moves the swing by less than 0.02%, at about a third of the Newton iterations. A start-up run of the specification's case then takes 129000 iterations and 36 s of CPU on one thread, and the longest, with the PD pulse, 164000 iterations and 48 s (ngspice's rusage, which each startup log prints). swing_v, tank_swing_v and peak_diff_v come from parabolas through the samples around each half-cycle peak, so they do not depend on where the steps fall.

Each deck reads the kit from `$PDK_ROOT`, which ngspice expands in `.lib` and `.include` paths, so a deck runs in plain ngspice from the benches folder (`cd benches && ngspice -b detect_dc.spice`) wherever PDK_ROOT is exported. `signoff` replaces these lines with its own models.

The model bench (`signoff sim signoff/aac_osc.toml model`) runs model/bench.py. It simulates benches/model_core.spice, model_detect.spice and model_amp.spice at the corner that signoff sets, computes the regulated swing, the start-up envelope and a Leeson estimate of the phase noise with model/aac_model.py, and runs benches/model_osc.spice, the whole circuit on transistors, to compare. It takes about 4 minutes at tt on one core. The phase noise is an estimate from .noise at the operating point, because ngspice's devices make no noise in a transient.

| Corner | Model swing (V) | Transistor swing (V) | Error (%) | Loop gain (dB) | F | L(100 kHz) (dBc/Hz) |
|---|---|---|---|---|---|---|
| tt | 0.8156 | 0.8207 | 0.63 | 51.7 | 16.4 | -108.7 |
| slow_cold | 0.7955 | 0.7989 | 0.43 | 53.2 | 22.3 | -108.2 |
| fast_hot | 0.8473 | 0.8506 | 0.39 | 50.2 | 14.1 | -108.9 |

These come from `signoff sim signoff/aac_osc.toml model --corner CORNER -j 1` (model against the whole circuit with schematic blocks and the extracted aac_detect). The phase noise misses the -112 dBc/Hz stretch goal, because the noise factor is 14 to 22 against the budget of 7. The gate resistors and the pair's channel noise at the zero-swing operating point set most of it, and a switching pair is quieter than this small-signal figure, so it is pessimistic.

The start-up envelope does not agree. At tt the transistors take 73 ns from 5% to 90% of the swing and the model 234 ns, and the model's growth rate is 132 per us against 83 per us measured between 5% and 30%. The envelope stays below 5% for 130 ns after the core switch closes, and in that time the amplifier slews the tail gate well above its regulation level, so the transistors skip the loop settling from the park swing that the model adds. The model's small-signal G_m also overstates the growth once the pair compresses.

The model_loop bench (`signoff sim signoff/aac_osc.toml model_loop`) runs model/loop.py, which gives the model's loop figures without the whole-circuit run. At tank Q of 10 and 20 it simulates the core's swing against the tail gate (benches/model_loop_core.spice), the detector at 0.7, 0.8 and 0.9 V (model_detect.spice) and the amplifier and filter in AC (model_amp.spice). From the AC points it takes the amplifier's gm, output resistance, compensation capacitor and zero (XRZ with XCC) from the output impedance, the mirror pole from the transconductance at 1 MHz, and the filter's two poles from the response of aac_lpf at 20 MHz. The loop gain is the amplifier, the envelope gain dS/dV_TAIL with the envelope pole 1/(2 pi 2 R_p C), the detector slope and the filter. Its crossover at Q = 10 and its phase margin at Q = 20 are the rows model_loop_crossover (0.6 to 2.0 MHz) and model_loop_phase_margin (at least 60 degrees). A run takes about 52 s of CPU at each corner.

| Corner | Crossover, Q = 10 (MHz) | Phase margin, Q = 20 (degrees) | Crossover, Q = 20 (MHz) | Amplifier zero (MHz) | Mirror pole (MHz) | Filter's lower pole (MHz) |
|---|---|---|---|---|---|---|
| tt | 1.054 | 75.2 | 1.359 | 6.81 | 5.22 | 15.2 |
| slow_cold | 1.408 | 73.1 | 1.891 | 5.54 | 6.31 | 13.5 |
| fast_hot | 0.830 | 78.1 | 0.944 | 8.66 | 4.56 | 17.7 |

These are model figures from `signoff sim signoff/aac_osc.toml model_loop --corner CORNER -j 1` on the schematic blocks and the extracted aac_detect. The transistor loop bench (`signoff sim signoff/aac_osc.toml loop --corner tt`) gives 1.10 MHz at Q = 10 and 77.9 degrees at Q = 20 at tt, and CI gives 69.2 degrees at slow_cold, so the model's margin lies within 4 degrees of the transistors'. Its envelope pole is the rough part. The kick on the transistors settles with 15.3 ns at Q = 10 and 20.6 ns at Q = 20, against 12.2 and 24.3 ns for 2 R_p C. Note that the pair's current lags more than one mirror doublet above a few MHz, so the mirror pole is fitted at 1 MHz, near the crossovers. With the planted compensation fault the model's crossover at Q = 10 is 3.45 MHz at tt, 4.46 MHz at slow_cold and 2.71 MHz at fast_hot, and its phase margin at Q = 20 is 28.7, 15.9 and 42.5 degrees.

Block benches that no row uses are amp_range and cmp_hyst (aac_amp and aac_cmp over their input range), detect_dc (core and detector at zero swing), pd_pulse (power-down asserted while oscillating, then released) and iset_open (`make iset-open`). Run them with `signoff sim`.

The notank bench releases the macro with no tank (board capacitance alone), with the tank's centre tap open and with T1 open, for 2.1 us each, and prints ready_high, which the row ready_without_tank holds at 0 at every corner. The startup bench also writes the terminals of the core switch, the tail, the pair and the four followers (stress.dat), and measure/stress.py prints device_excess_mv, the largest voltage across two terminals of any of them over the whole run less the corner's supply, and pin_high_mv and pin_low_mv, how far T1, T2 and CT leave the rails.

The logic bench, benches/logic/ready_qual_tb.sv, runs rtl/ready_qual.sv in Icarus with the kit's Verilog model of the clock gate. It keeps a reference model of the qualifier, which raises READY once COMP has been sampled high at the 32 gated clock edges before the last two, and compares READY with it after every clock edge and every PD edge. Directed checks and a power-up with PD high come first, then 50000 cycles of random COMP runs and dips and PD pulses from fixed seeds. It prints `failures` and `unknown_outputs`, and `sh benches/logic/run.sh` runs it on its own.

Records too long for CI are make targets, and their results are kept in doc/:

| Command | Record |
|---|---|
| `make mismatch-long` | the mismatch bench with 100 samples, doc/mismatch.md |
| `make mismatch-contributors` | each matched group's share of the swing spread, doc/mismatch.md |
| `make crossings` | each block's bench at the crossings of the specification's ranges, doc/crossings.md |
| `make model-sweeps` | the model's swing against tank Q and ISET at each corner, doc/model_sweeps.md |
| `make iset-open` | a release after 1 ms of power-down with the ISET pin open, at fast_hot, doc/iset_open.md |

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy, and its row must fail.

| Patch | Slip | Caught by |
|---|---|---|
| layout_replica_source | a replica follower's sources on RECT in layout/aac_detect.tcl | lvs of aac_detect |
| circuit_tail_boost | the tail-gate boost units of aac_bias 10 times too long | precharge_vtail (52.7 mV at tt on the patched copy, `signoff sim signoff/aac_osc.toml precharge --corner tt`) |
| circuit_model_compensation | the compensation capacitor of aac_amp 3.7 um long in place of 37 um | model_loop_phase_margin, the model's phase margin at Q = 20 (57.1 degrees at fast_hot, 45.7 at tt and 34.5 at slow_cold on the patched copy, `signoff sim signoff/aac_osc.toml model_loop`) |
| logic_count_short | the qualifier's count compared with 30 in place of 31 | logic_bench |

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, aac_osc.spice wiring them with the wire loads, ready_qual.spice (the d_cosim view) and ready_qual_gate.spice (the routed gates) |
| rtl/ | ready_qual.sv and its co-simulation wrapper |
| benches/ | ngspice testbenches, the reference tank and ISET source (tank.spice), and the Icarus testbench of the ready qualifier (logic/) |
| measure/ | envelope, swing, ready-time, step and loop-gain measurements run after the benches |
| flow/ | the OpenROAD flow's configuration for ready_qual and its script |
| model/ | the Python model of swing, start-up envelope, phase noise and loop gain, its command benches and the Q and ISET sweeps |
| tests/ | tests of the measurement code and of the logic, and the planted faults (tests/faults/) |
| layout/ | the Magic script that draws aac_detect |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the datasheet and its table generator, the design review, the model's sweeps, the design failures met so far, the mismatch and crossing records with their scripts, and the plot and layout picture scripts |

## Logic flow

The ready qualifier (rtl/ready_qual.sv) is placed and routed on sky130_fd_sc_hd by the stock OpenROAD flow under $FLOW_HOME. `make flow` (part of `make`) runs flow/run.py, which runs the flow into build/flow, times the routed database at both corners and writes the gate netlist build/ready_qual.cdl with write_cdl against the kit's CDL masters. The pd bench simulates that netlist and fails if it is missing. The run takes about 50 s on 3 cores.

| Setting | Value |
|---|---|
| Corners | ss, 1.60 V, -40 C and ff, 1.95 V, -40 C |
| Clock | 50 MHz on the output of the and2b_1 clock gate, generated from CLK |
| Derate | 0.95 early, 1.05 late |
| PD, COMP, READY | asynchronous, bounded by a 5 ns max delay |
| Hold margin | 0.1 ns |

| Figure (`signoff sim signoff/aac_osc.toml flow`) | Value |
|---|---|
| setup_slack_ns | 2.834 |
| hold_slack_ns | 0.094 |
| route_violations | 0 |
| cells, taps included | 54 |
