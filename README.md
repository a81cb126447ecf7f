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

At power-down the core switch opens over about 30 ns and the follower headers close over about 140 ns, so that the tank rings down while the tail still holds its common mode. The boost mirrors of aac_bias turn off with their drains already isolated by the open boost switches, and their channel charge lifts those drains above VDD, so the boost switches XBSPS, XBKPS and XBVPS see more than the 1.98 V rating through the whole of a power-down from regulation (datasheet, Power-down and start-up).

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

The datasheet, doc/datasheet.md, is the user guide. doc/datasheet_table.md lists every row of both configurations with its limit, worst result, corner and source, written by doc/datasheet_table.py from the figures of one whole sign-off. That sign-off is `.ci/run` on a clean clone of commit daecba6 with an empty HOME (CI, daecba6 below), which took 1021 s on 8 cores and gave SIGNOFF PASS for aac_detect and SIGNOFF PASS for aac_osc. The whole-circuit benches simulate the extracted aac_detect and the schematics of the other blocks with estimated wire loads. The pd bench simulates the routed gate netlist of the logic (build/ready_qual.cdl, written by `make flow`) with CLK running, and the other whole-circuit benches its d_cosim view.

What is not met stands in signoff/pending, which `.ci/run` prints: the stretch phase-noise rows (missed by 0.1 dB at tt and by 22 dB at fast_hot), the detector's offset at one crossing outside the sign-off corners (doc/crossings.md), devices beyond the 1.98 V rating that no row judges yet and that fail it (the follower headers at each release, the tail sources of aac_amp, drivers of aac_bias and XLMP2 of aac_tank at release or after a short PD pulse, and the boost switches of aac_bias through a power-down from regulation; datasheet, Power-down and start-up), and the parts of the band select that are not built yet.

| Figure | Limit | Worst result | Where | Source | Run |
|---|---|---|---|---|---|
| Swing, Q = 10 | 0.70 to 0.90 V | 0.786 to 0.836 V | slow_cold, fast_hot | schematic, extracted aac_detect | CI, daecba6 |
| Swing over every corner, Q 6 to 20, host case and package (own rows) | 0.733 to 0.867 V | 0.782 to 0.838 V | slow_cold Q = 6, fast_hot package 1 | schematic, extracted aac_detect | CI, daecba6 |
| Swing change over Q = 6 and 20, tt | at most 5% | 0.84% | tt | schematic, extracted aac_detect | CI, daecba6 |
| Swing sigma over mean, 30 samples | at most 2% | 1.40% | tt | schematic, extracted aac_detect | CI, daecba6 |
| READY after release | at most 2 us | 1.12 us | slow_cold | schematic, extracted aac_detect | CI, daecba6 |
| READY in the other host cases (own row) | at most 2 us | 1.28 us | slow_cold, ISET restarted | schematic, extracted aac_detect | CI, daecba6 |
| READY with no tank, CT open or T1 open (own row) | never | never | every corner | schematic, extracted aac_detect | CI, daecba6 |
| Core switch, tail, pair and followers, voltage over the supply (own rows) | at most 20 mV | 15.4 mV | slow_cold, Q = 6 | schematic, extracted aac_detect | CI, daecba6 |
| Pins above VDD (own rows) | at most 300 mV | 6.9 mV | fast_hot, Q = 20, PD pulse | schematic, extracted aac_detect | CI, daecba6 |
| Overshoot after a 10% ISET step | at most 20% | 0.44% | fast_hot | schematic, extracted aac_detect | CI, daecba6 |
| Phase margin, Q = 20 (own row) | at least 60 degrees | 68.1 degrees | slow_cold | schematic | CI, daecba6 |
| Model's phase margin, Q = 20 (own row) | at least 60 degrees | 72.1 degrees | slow_cold | model | CI, daecba6 |
| VTAIL within 50 ns of the core switch closing (own row) | at most 40 mV | 27.8 mV | slow_cold | schematic | CI, daecba6 |
| Frequency | 250 to 270 MHz | 253.5 MHz (251.1 MHz through a package) | fast_hot | schematic, extracted aac_detect | CI, daecba6 |
| Power-down current, VDD and ISET | at most 1 uA | 0.011 uA | fast_hot | schematic, routed gates of the logic | CI, daecba6 |
| Active power | at most 3.6 mW | 1.20 mW | tt | schematic, extracted aac_detect | CI, daecba6 |
| Model swing against the transistors | at most 5% | 0.77% | tt | model against schematic, extracted aac_detect | CI, daecba6 |
| Phase noise at 100 kHz (stretch, not met) | at most -112 dBc/Hz | -111.9 dBc/Hz | tt | model, estimate from .noise | CI, daecba6 |
| Phase noise at 100 kHz, every corner (own stretch row, not met) | at most -112 dBc/Hz | -90.1 dBc/Hz | fast_hot | model, estimate from .noise | CI, daecba6 |
| Band coverage over the four reference tanks, bank alone (own rows) | 200 to 550 MHz, steps of at most 3% | 192.0 to 593.3 MHz, steps of 2.56% at most | fast_hot bottom, slow_cold top and step, with the package | schematic of aac_band, tanks computed | CI, daecba6 |
| Detector zero-swing offset | -3 to 3 mV | -2.86 mV | slow_cold | extracted aac_detect | CI, daecba6 |

![Start-up at tt](doc/startup_tt.png)

![Envelope after ISET steps](doc/step_envelope.png)

Both plots were drawn by doc/plots.py (`make plots` after `make test`, which needs matplotlib) from the startup and step runs of CI, daecba6.

## Band select

The macro is to serve tanks from 200 to 550 MHz through four reference tanks (120 nH on 3.1 pF, and 91, 49 and 32 nH on 2.2 pF, totals at code 0 at tt), each trimmed by aac_band, a five-bit binary bank on T1 and T2 (netlist/aac_band.spice). Bit i adds 2^i units of about 0.1 pF differential, each a 10 um MIM on each side of an nfet switch, and code 0 adds the least. The plates of an on bit are biased at VSS and those of an off bit at half the supply through 1 Mohm of xhigh poly, and a HOLD input shorts those resistors while the tank's common mode steps. So far the bank is built as a block and judged alone. It is not yet wired into aac_osc, and the rows that need it there are open in signoff/pending (band_pins and the items after it).

The band bench (`signoff sim signoff/aac_osc.toml band`) runs benches/band.spice, the bank alone in AC at 200 and 550 MHz for each of the 32 codes, and measure/band.py turns each code's capacitance into the reference tanks' frequencies, bare and through the 2 nH, 1 pF package. The rest of the macro is taken as 0.128 pF, and each floating capacitor is fixed at its tt value, so the corners move only the bank.

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Lowest frequency, bare / package | at most 200 MHz | 185.5 / 184.3 MHz | 179.3 / 178.0 MHz | 192.0 / 190.8 MHz |
| Highest frequency, bare / package | at least 550 MHz | 600.0 / 595.1 MHz | 598.3 / 593.3 MHz | 601.8 / 597.0 MHz |
| Fewest codes of overlap, bare / package | at least 2 | 12 / 13 | 14 / 15 | 9 / 10 |
| Largest step, bare / package | at most 3% | 2.14 / 2.27% | 2.42 / 2.56% | 1.88 / 1.99% |
| Smallest step, bare / package | at least 0.2% | 0.79 / 0.81% | 0.85 / 0.86% | 0.74 / 0.75% |
| Bank Q at 550 MHz, every bit on | at least 50 | 76.2 | 67.3 | 72.2 |
| Bank at code 0 and code 31 |  | 0.162 and 3.19 pF | 0.174 and 3.63 pF | 0.149 and 2.79 pF |

These are from the band bench of CI, daecba6, on the bank's schematic. A planted slip, bit 3 built at half its weight, makes the frequency rise from code 7 to 8, and band_monotonic_bare catches it (tests/faults/circuit_band_weight.patch).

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

Their worst results are in doc/datasheet_table.md. The offset at slow_cold (-2.86 mV, CI, daecba6) is the closest to its limit. At slow_cold REPS sits near 0.13 V, so the sink copy XMSNK works with far less drain voltage than its diode and takes less than the source copy gives, and the difference flows in the replica load. The resistor units are 6.9 um long, which sets VREF - REPS at 0.186 V and centres the swing in its window over the corners. The follower headers are W = 8 um and L = 0.18 um, because at L = 0.15 um they leaked about 0.15 uA each at fast_hot.

## Using it

You need the SKY130 PDK under `$PDK_ROOT`, ngspice 45 with XSPICE and its Icarus co-simulation library, Icarus Verilog, Magic, Netgen and KLayout, OpenROAD with Yosys and the OpenROAD flow scripts under `$FLOW_HOME`, Python 3 with numpy and pytest (and matplotlib for `make plots`), and `signoff`, the sign-off command that judges every row of signoff/aac_osc.toml and signoff/aac_detect.toml. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the pending list.

| Command | What it does |
|---|---|
| `make run` | draws aac_detect, then simulates the specification's start-up case alone (tt, Q = 10, bare tank, ISET flowing) into build/run and prints swing, frequency, READY time and power, in 89 s on a fresh clone of bffa022 |
| `make layout` | draws aac_detect into build/layout/ |
| `make test` | runs the project's own tests, then `signoff run` whole on each configuration in signoff/ |
| `signoff sim signoff/aac_osc.toml BENCH --corner tt,slow_cold,fast_hot` | runs one bench at the named corners |

`make test` builds the logic, the drawn detector and the routed gate netlist first. To run the project's own tests alone, run `make logic layout flow` once, because tests/test_gate_netlist.py reads build/ready_qual.cdl, and then `python3 -m pytest -q tests`. pytest runs beside the sign-off, and its output follows the verdicts. `.ci/run` took 1021 s on 8 cores in CI, daecba6. A whole sign-off of aac_osc runs 36 startup, 6 step, 30 mismatch, 9 notank, 4 loop, 3 precharge, 3 model, 3 model_loop, 3 band, one qsweep, one pd, one logic and one flow run. The wall time of each run in that sign-off, with 8 runs and pytest sharing the 8 cores, is below.

| Bench | Simulated | Wall time of one run |
|---|---|---|
| startup | 2.5 us (3.5 us with the PD pulse) | 81 s on average, 101 s at most |
| step | 3 us | 91 s on average, 100 s at most |
| qsweep | 1.4 us, three analog cores | 156 s |
| mismatch | 1.5 us | 45 s on average, 58 s at most |
| notank | 2.1 us | 18 s |
| loop | 1.3 us and an AC sweep | 47 s on average, 55 s at most |
| pd | 1.5 us, gate netlist of the logic | 92 s |
| precharge | 1 ms of power-down, then the release | 55 s |
| model | block benches, one 1.5 us whole-circuit run, four 200 ns runs of the blocks on the tank and the frozen-state noise runs | 298 s on average, 301 s at most |
| model_loop | core, detector and amplifier block runs at Q = 10 and 20, side by side | 61 s |
| band | the bank alone in AC at 32 codes | 2 s |

The whole-circuit transients (startup, step, qsweep, mismatch, pd_pulse, loop and the model's model_osc.spice) integrate with the trapezoidal rule and steps of at most 60 ps, which each deck sets over the configuration's gear. Against gear at 20 ps this lowers the frequency by 0.04% (0.11 MHz at tt) and moves the swing by less than 0.02%, at about a third of the Newton iterations. Measured alone on one thread at cd8471a, which differs from d570f57 only in the zero resistor of aac_amp (ngspice's rusage, which each startup log prints), a start-up run of the specification's case takes 47 s of CPU, and the longest case, slow_cold with the PD pulse, 65 s. swing_v, tank_swing_v and peak_diff_v come from parabolas through the samples around each half-cycle peak, so they do not depend on where the steps fall.

Each deck reads the kit from `$PDK_ROOT`, which ngspice expands in `.lib` and `.include` paths, so a deck runs in plain ngspice from the benches folder (`cd benches && ngspice -b detect_dc.spice`) wherever PDK_ROOT is exported. `signoff` replaces these lines with its own models.

The model bench (`signoff sim signoff/aac_osc.toml model`) runs model/bench.py. It simulates benches/model_core.spice, model_detect.spice and model_amp.spice at the corner that signoff sets, computes the regulated swing and the start-up envelope with model/aac_model.py, and runs benches/model_osc.spice, the whole circuit on transistors, to compare. It then estimates the phase noise (below). It takes about 5 minutes at tt on one core.

| Corner | Model swing (V) | Transistor swing (V) | Error (%) | Loop gain (dB) |
|---|---|---|---|---|
| tt | 0.8007 | 0.8069 | 0.77 | 51.7 |
| slow_cold | 0.7807 | 0.7855 | 0.61 | 53.1 |
| fast_hot | 0.8324 | 0.8357 | 0.40 | 49.9 |

These come from the model bench of CI, daecba6 (model against the whole circuit with schematic blocks and the extracted aac_detect).

### Phase noise

ngspice's devices make no noise in a transient, so the model bench estimates the phase noise from .noise in two terms and prints both with their total.

The thermal term is Leeson's equation with a noise factor F from the running oscillator. benches/model_pnoise.spice runs the blocks that load the tank (the core at a fixed tail gate, the detector with its filter, the tank check and the bias) for 200 ns, first at the model's tail gate and then at the gate that gives the whole circuit's swing, and keeps every node over the last three periods. model/pnoise.py then writes a deck that holds every node at its value through a 1 MH inductor at 32 instants of the last period, with the tank's inductors behind 1 F so that no two held nodes are shorted. At each instant .noise gives each device's noise current into the tank, shorted at f0. The instants are weighted by the square of the tank voltage's slope, which is the tank's sensitivity to charge (a charge at a peak moves only the amplitude), and F is one plus the weighted device noise over that of R_p. F is split into the pair, the gate resistors, the tail, the core switch, the detector, the tank check, the setting lines and the host's ISET source. The kit's poly resistors make thermal noise in .noise, and R_p's density is checked against 4kT/R_p at every run.

The loop's term is frequency noise. The amplitude loop follows noise at the comparison of VDET with VREF, so the swing moves by v / k_d times T / (1 + T), and noise of the tail current moves it by dS/dI over 1 + T. The comparison's noise is .noise of VDET - VREF at 10 kHz, 100 kHz and 1 MHz at the same frozen states, with the amplifier's input noise from benches/model_amp.spice (its bias sink is an ideal source there). T is the integrator loop of the model's crossover. The swing-to-frequency slope K_s comes from two more runs of the blocks at 0.05 V of swing either side of the regulated swing, through a parabola, because at tt the frequency passes its maximum near the regulated swing. L(f) = (K_s dS)^2 / (2 f^2).

| Corner | Total (dBc/Hz) | Thermal (dBc/Hz) | Loop (dBc/Hz) | F | Tail, pair, gate resistors in F | K_s (MHz/V) | Comparison noise (nV/rtHz) | Amplifier, setting lines, detector, host source (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|
| tt | -111.9 | -112.6 | -119.9 | 6.59 | 4.15, 0.63, 0.74 | +0.28 | 142 | 112, 64, 44, 40 |
| slow_cold | -96.2 | -113.6 | -96.3 | 6.43 | 4.22, 0.45, 0.69 | +4.69 | 128 | 88, 68, 48, 41 |
| fast_hot | -90.1 | -111.9 | -90.1 | 7.22 | 4.16, 0.97, 1.02 | -7.66 | 158 | 134, 61, 43, 38 |

These are model figures at 100 kHz from the model bench of CI, daecba6, with schematic blocks and the extracted aac_detect. The stretch rows are missed at every corner, by 0.1 dB at tt and by 22 dB at fast_hot (signoff/pending). At tt the thermal term sets the total, and the tail gives most of F. At slow_cold and fast_hot the loop's term sets it, because the regulated swing lies on either side of the frequency's maximum there (K_s of +4.7 and -7.7 MHz/V) while at tt it sits at the top. The comparison's noise is nearly white from 100 kHz to 1 MHz (142 and 128 nV/rtHz at tt). Most of it is the amplifier's channel noise, with its input pair at 2 uA a side and its NMOS load, and the ISET diode's and its copies' noise on the setting line, and the host's ISET source adds as much as the detector. Four attempts to lower it are in doc/failures.md, and none is kept.

The estimate leaves out the pair's own 1/f noise turned into phase noise by the tank's asymmetry, and the amplifier's noise near f0 at the tail gate. .noise at each instant is taken at f0, so the tail's noise, which the pair switches into the tank near 2 f0, sees the centre tap's impedance at f0: at 2 f0 its share of F at tt is 3.3 rather than 4.1. A plain rerun of the frozen deck of the tt model bench with 16 and 64 instants gave F within 2% of 32. `make injection` checks the loop's term once on the whole circuit with a tone at VREF (doc/injection.md). It confirms K_s at tt within 0.13 dB and finds the model's loop term 2.5 dB pessimistic.

The start-up envelope does not agree. At tt the transistors reach 90% of the swing 61 ns after they start and the model 231 ns, and the model's growth rate is 132 per us against 87 per us measured between 5% and 30% (CI, daecba6). The envelope stays small for tens of ns after the core switch closes, and in that time the amplifier slews the tail gate well above its regulation level, so the transistors skip the loop settling from the park swing that the model adds. The model's small-signal G_m also overstates the growth once the pair compresses.

The model_loop bench (`signoff sim signoff/aac_osc.toml model_loop`) runs model/loop.py, which gives the model's loop figures without the whole-circuit run. At tank Q of 10 and 20 it simulates the core's swing against the tail gate (benches/model_loop_core.spice), the detector at 0.7, 0.8 and 0.9 V (model_detect.spice) and the amplifier and filter in AC (model_amp.spice). From the AC points it takes the amplifier's gm, output resistance, compensation capacitor and zero (XRZ with XCC) from the output impedance, the mirror pole from the transconductance at 1 MHz, and the filter's two poles from the response of aac_lpf at 20 MHz. The loop gain is the amplifier, the envelope gain dS/dV_TAIL with the envelope pole 1/(2 pi 2 R_p C), the detector slope and the filter. Its crossover at Q = 10 and its phase margin at Q = 20 are the rows model_loop_crossover (0.6 to 2.0 MHz) and model_loop_phase_margin (at least 60 degrees). A run takes about 52 s of CPU at each corner.

| Corner | Crossover, Q = 10 (MHz) | Phase margin, Q = 20 (degrees) | Crossover, Q = 20 (MHz) | Amplifier zero (MHz) | Mirror pole (MHz) | Filter's lower pole (MHz) |
|---|---|---|---|---|---|---|
| tt | 1.057 | 75.2 | 1.371 | 4.88 | 5.15 | 15.5 |
| slow_cold | 1.428 | 72.1 | 1.945 | 3.97 | 6.24 | 13.7 |
| fast_hot | 0.830 | 78.2 | 0.944 | 6.21 | 4.52 | 17.9 |

These are model figures from the model_loop bench of CI, daecba6, on the schematic blocks and the extracted aac_detect. The transistor loop bench of the same run gives 1.11 MHz at Q = 10 at tt and 76.8, 68.1 and 79.4 degrees at Q = 20 at tt, slow_cold and fast_hot, so the model's margin lies within 4 degrees of the transistors'. Its envelope pole is the rough part, because 2 R_p C leaves out the pair's own lag. The mirror pole is fitted at 1 MHz, near the crossovers. With the planted compensation fault the model's phase margin at Q = 20 falls to 45.9, 34.7 and 57.2 degrees at tt, slow_cold and fast_hot (the fault run of the same sign-off).

Block benches that no row uses are amp_range and cmp_hyst (aac_amp and aac_cmp over their input range), detect_dc (core and detector at zero swing), pd_pulse (power-down asserted while oscillating, then released), iset_open (`make iset-open`) and inject (`make injection`). Run them with `signoff sim`.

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
| `make injection` | the whole circuit with a 100 kHz tone at VREF at tt, against the model's loop term, doc/injection.md |

## Planted faults

Each fault is a patch in tests/faults/ that `signoff run` applies to a copy, and its row must fail.

| Patch | Slip | Caught by |
|---|---|---|
| layout_replica_source | a replica follower's sources on RECT in layout/aac_detect.tcl | lvs of aac_detect |
| circuit_tail_boost | the tail-gate boost units of aac_bias 10 times too long | precharge_vtail (47.5 mV at fast_hot, 36.9 mV at tt and 17.7 mV at slow_cold in the fault run of CI, daecba6, so only fast_hot catches it) |
| circuit_model_compensation | the compensation capacitor of aac_amp 3.7 um long in place of 37 um | model_loop_phase_margin, the model's phase margin at Q = 20 (45.9 degrees at tt, 34.7 at slow_cold and 57.2 at fast_hot in the fault run of CI, daecba6) |
| logic_count_short | the qualifier's count compared with 30 in place of 31 | logic_bench |

## Files

| Folder | Contents |
|---|---|
| netlist/ | one hand-written SPICE subcircuit a block, aac_osc.spice wiring them with the wire loads, ready_qual.spice (the d_cosim view) and ready_qual_gate.spice (the routed gates) |
| rtl/ | ready_qual.sv and its co-simulation wrapper |
| benches/ | ngspice testbenches, the reference tank and ISET source (tank.spice), and the Icarus testbench of the ready qualifier (logic/) |
| measure/ | envelope, swing, ready-time, step, loop-gain and tone-injection measurements run after the benches |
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
