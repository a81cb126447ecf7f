# aac_osc datasheet

aac_osc sustains an off-chip, centre-tapped LC tank at 260 MHz and holds its differential swing at 0.8 V peak with an automatic amplitude control loop. A PMOS cross-coupled pair supplies the tank's loss, and an NMOS tail under the loop's control sets its current, so a good tank runs at low current and a poor tank still starts. A PD input powers the macro down, and READY rises 34 cycles of CLK after the swing has passed 90% of its target. It is a SKY130 hard macro of 1.8 V devices, for the IF local oscillator of a receiver chip, and needs no trim.

![Start-up from release of PD at tt](startup_tt.png)

## Main figures

Every figure below holds over 1.62 to 1.98 V and -40 to 85 C with a tank Q of 10 unless stated. The source says whether a figure comes from the model, from schematics (with estimated wire loads and junction areas) or from an extracted layout. In every whole-circuit run the rectifier and replica block aac_detect is its extracted layout and the other analog blocks are schematics. The full list of rows, each with its limit, worst result, corner and source, is doc/datasheet_table.md, which doc/datasheet_table.py generates from the figures of a whole sign-off run.

| Figure | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|
| Differential swing, peak | 0.70 | 0.807 | 0.90 | V | schematic, extracted aac_detect |
| Swing change, Q = 6 and 20 against Q = 10 | | 0.84 | 5 | % | schematic, extracted aac_detect |
| Swing sigma over mean, mismatch | | 1.4 | 2 | % | schematic, extracted aac_detect, 30 samples |
| READY after release of PD | | 1.02 | 2.0 | us | schematic, extracted aac_detect |
| Overshoot after a 10% ISET step | | 0.25 | 20 | % | schematic, extracted aac_detect |
| Oscillation frequency, reference tank | 250 | 257.2 | 270 | MHz | schematic, extracted aac_detect |
| Active power, tt | | 1.20 | 3.6 | mW | schematic, extracted aac_detect |
| Power-down current, VDD and ISET, fast_hot | | 0.011 | 1 | uA | schematic, routed gates of the logic |
| Phase noise at 100 kHz (stretch, not met) | | -111.9 | -112 | dBc/Hz | model, estimate from .noise |

The typical values are from tt (1.8 V, 27 C), except the power-down current, which is stated at fast_hot. The limits are the specification's, and the results are from `signoff run signoff/aac_osc.toml` in `.ci/run` on a clean clone of commit daecba6 (CI, daecba6), as are the other figures of this datasheet unless another run is named. The plots are drawn from the same run by doc/plots.py.

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| T1, T2 | analog | tank ends |
| CT | analog | tank centre tap, tail current return |
| ISET | analog input | setting current, 10 uA nominal, blocked while PD is high |
| PD | digital input | power-down, active high, asynchronous |
| CLK | digital input | 50 MHz qualifier clock, may run in power-down |
| READY | digital output | swing established, low in power-down |

## Operating conditions

| Condition | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDD | 1.62 | 1.8 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Tank inductance, centre-tapped, differential | | 120 | | nH |
| Tank capacitance, total | | 3.1 | | pF |
| Tank Q | 6 | 10 | 20 | |
| ISET | | 10 | | uA |
| CLK | | 50 | | MHz |
| Bond wire on T1, T2, CT | 1 | | 2 | nH |
| Pad on T1, T2, CT | 0.5 | | 1 | pF |

## Sizing the tank

The tank's resonance is set by its inductance and the total capacitance across T1 and T2. Choose the floating capacitor so that it, the board capacitance and the macro's pin capacitance make 3.1 pF. With 0.3 pF of board capacitance from each tank node to VSS, which adds 0.15 pF across the tank, the floating capacitor is 2.91 pF. Pads on the chip side of the bond wires count by half a pad's capacitance, so with 1 pF pads it is 2.41 pF. The macro holds its 260 MHz mode with bond wires of 1 to 2 nH and pads of 0.5 to 1 pF on each of the three pins, because a resistor of about 715 ohm in each cross-coupled gate path leaves the pair no gain at the 2.5 to 6 GHz resonance of the bond wires and pads. With the three packages of the testbenches the frequency falls to 251.1 MHz at worst (fast_hot, 2 nH and 1 pF), and the swing across the tank itself stays within 0.780 to 0.833 V.

The parallel loss of the tank sets the tail current that the loop settles at. At Q = 10 (R_p of 1.96 kohm) the tail carries about 0.65 mA at tt. At Q = 6 the loop still reaches 0.78 V at slow_cold, and at Q = 20 the largest differential voltage after release is 1.53 V (fast_hot, after a 1 us PD pulse), below the 1.98 V rating of the pair's gate oxide. The swing stays between 0.78 and 0.84 V over every corner, Q from 6 to 20, host case and package, inside the middle third of the 0.70 to 0.90 V window.

## Deriving ISET

The swing is set by the current into ISET times a string of res_high_po units inside the macro. The current flows down the string from its top to the replica's output, so the top sits I_SET R_SET (about 0.19 V at 10 uA) above the level that the rectifier would have at zero swing, and the loop raises the swing until the filtered rectifier output reaches it. To make the swing depend on resistor ratios only, derive ISET from a band-gap voltage across a res_high_po resistor of the same kind on the host chip, for example 1.2 V across 120 kohm, and copy it into the pin with a PMOS mirror. The testbenches do exactly this, with the host's mirror on its own 1.8 V supply and 0.3 pF of route on the pin. The swing moves by about 0.8% for each 1% of ISET (0.808 V to 0.872 V for a 10% step at tt, step bench).

![Envelope after ISET steps](step_envelope.png)

The host may leave ISET flowing in power-down, or stop it and restart it after PD falls, because the macro blocks the pin while PD is high. READY came within 1.28 us of the last release in both cases, and after a 1 us PD pulse from regulation. With the pin left open the macro stays off and draws only leakage (doc/iset_open.md).

## Power-down and start-up

Hold PD high while VDD ramps up, because the precharge latch inside the macro is cleared only by PD. In power-down every branch from VDD is off and the ISET pin is blocked, so the macro draws 0.011 uA at fast_hot with the ISET source flowing and CLK running, the logic's routed gates included.

When PD falls, the macro first precharges its mirror lines and tail gate from the ISET current, which takes 106 to 128 ns after a long power-down, and holds CT at VDD meanwhile. Only then does it close the core's switch. The tail starts near half its Q = 10 current, the tank starts from the common-mode step, and the loop settles the swing within about 0.5 us. The follower headers of the detector open once the tail has pulled CT down from VDD, so that the followers' charge cannot lift the tank above the supply. The comparator's flag COMP is held low until the detector runs and while the tank check reports no tank, so it never rises before the swing exists. The ready qualifier synchronises COMP in two flip-flops and raises READY once COMP has been high for 32 further cycles of CLK, so READY follows COMP by 34 cycles (0.68 us at 50 MHz). A low COMP for one synchronised cycle, or PD, clears READY. In regulation READY never fell in any corner, host case or mismatch sample.

| Event | Time at tt | Bench |
|---|---|---|
| PD falls to the end of the precharge, after 1 ms of power-down | 115 ns | precharge, schematic |
| PD falls to COMP high | 0.35 us | startup, schematic with extracted aac_detect |
| PD falls to READY high | 1.02 us | startup, schematic with extracted aac_detect |

Some devices exceed the 1.98 V rating of the 1.8 V devices, and so fail it, in plain ngspice runs of the whole macro that saved their terminals (no bench of the project saves them yet): the follower headers at each release, the tail sources XMT1 and XMT2 of aac_amp and the drivers XSBP, XHLP and XCON of aac_bias at release at high supply, XLMP2 of aac_tank after a short PD pulse, and the boost switches XBSPS, XBKPS and XBVPS of aac_bias through the whole of a power-down from regulation: the boost mirrors turn off with their drains already isolated by the open boost switches, and their channel charge lifts those drains above VDD, where only the drain junctions hold them. No row judges these devices yet: the project's device-voltage rows cover only the core switch, the tail, the pair and the followers.

## A missing tank

READY never rises without a working tank. aac_tank compares each tank end with the centre tap through equal filters. With the tank attached its inductor holds all three at one DC level. With no tank, the centre tap open or one end open, the tail pulls CT down at release while an end stays near VDD, and a latch cleared only by PD then holds COMP low. The notank bench shows READY low at every corner in the three cases. The check loads the tank with 1 Mohm across T1 and T2, 0.39% of R_p at Q = 20, and does not move the swing.

## Model

model/aac_model.py predicts the regulated swing from block benches that the `model` bench runs at the same corner: the detector's transfer (aac_detect, extracted, with aac_lpf, driven by a 260 MHz sine about the core's common mode) inverted at the setting level, corrected by the loop's finite DC gain from aac_amp and aac_core with the tank. It agrees with the whole circuit on transistors within 0.4 to 0.8% (against the 5% limit).

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| Model swing | 0.801 V | 0.781 V | 0.832 V |
| Transistor swing | 0.807 V | 0.785 V | 0.836 V |
| Difference | 0.77% | 0.61% | 0.40% |
| Detector slope | 0.275 | 0.277 | 0.272 |
| Loop DC gain | 51.7 dB | 53.1 dB | 49.9 dB |

Swing against tank Q from 4 to 30 and against ISET from -20% to +20% at each corner is in doc/model_sweeps.md (`make model-sweeps`, recorded before the release order, the tank check and the shorter resistor units of this revision, and not rerun since). There the model's swing is flat within 0.3% over Q, while the transistors move by 0.84% between Q = 6 and 20 in CI, daecba6. So the loop's finite gain is not what sets the transistors' change, and the sweeps leave out the change of the core's common mode and ripple with the tail current. An ISET error of 10% moved the model's swing by about 8.5% in those sweeps.

![Swing against tank Q](swing_vs_q.png)

The model's start-up envelope does not match the transistors and is not fitted. From the pair's small-signal G_m at the park current it grows at 132 per us at tt against 87 per us on transistors, and it reaches 90% of the final swing 170 ns later than the transistors, which skip the loop's settling from the park swing because the amplifier slews VTAIL past its final level at first.

## Phase noise

The phase noise is an estimate from .noise, because ngspice's devices make no noise in a transient. It has two parts. The thermal part is Leeson's equation with a noise factor F taken at 32 instants through one period of the running oscillator and weighted by the tank's sensitivity at each. The loop's part is the amplitude loop's noise, which moves the swing and so the frequency, through the swing-to-frequency slope K_s that the same blocks give at the regulated swing. README (Phase noise) describes the method.

| Figure at 100 kHz | tt | slow_cold | fast_hot |
|---|---|---|---|
| Phase noise, total | -111.9 dBc/Hz | -96.2 dBc/Hz | -90.1 dBc/Hz |
| Thermal part | -112.6 dBc/Hz | -113.6 dBc/Hz | -111.9 dBc/Hz |
| Loop's part | -119.9 dBc/Hz | -96.3 dBc/Hz | -90.1 dBc/Hz |
| Noise factor F (tail's share) | 6.59 (4.15) | 6.43 (4.22) | 7.22 (4.16) |
| Swing-to-frequency slope K_s | +0.28 MHz/V | +4.69 MHz/V | -7.66 MHz/V |

These are model figures from the model bench of CI, daecba6, with schematic blocks and the extracted aac_detect. The stretch goal of -112 dBc/Hz is missed at every corner. At tt the regulated swing sits at the top of frequency against swing, so the loop's part is small and the tail's noise sets the total. At the other corners the swing lies on either slope of that curve, and the loop's part is 17 to 22 dB above the thermal part. A whole-circuit run with a tone at VREF confirms K_s at tt and puts the model's loop part 2.5 dB above the transistors' (doc/injection.md).

![Phase noise estimate](phase_noise.png)

## Band select

A later revision serves tanks from 200 to 550 MHz with four reference tanks and aac_band, a five-bit bank on T1 and T2 that a static bus BAND[4:0] will set while PD is high. The bank is built and judged alone so far and is not yet part of the macro, so this revision has no BAND pins and every figure above is without it. The band bench gives, for the bank's schematic and the reference tanks (totals at code 0 at tt of 3.1 pF on 120 nH and 2.2 pF on 91, 49 and 32 nH):

| Figure | Limit | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Lowest frequency, bare / package | at most 200 MHz | 185.5 / 184.3 MHz | 179.3 / 178.0 MHz | 192.0 / 190.8 MHz |
| Highest frequency, bare / package | at least 550 MHz | 600.0 / 595.1 MHz | 598.3 / 593.3 MHz | 601.8 / 597.0 MHz |
| Fewest codes of overlap, bare / package | at least 2 | 12 / 13 | 14 / 15 | 9 / 10 |
| Largest step, bare / package | at most 3% | 2.14 / 2.27% | 2.42 / 2.56% | 1.88 / 1.99% |
| Smallest step, bare / package | at least 0.2% | 0.79 / 0.81% | 0.85 / 0.86% | 0.74 / 0.75% |
| Bank Q at 550 MHz, every bit on | at least 50 | 76.2 | 67.3 | 72.2 |
| Bank at code 0 and code 31 |  | 0.162 and 3.19 pF | 0.174 and 3.63 pF | 0.149 and 2.79 pF |

These are from the band bench of CI, daecba6. The rest of the macro is counted as 0.128 pF across the pins, an estimate from the frequency at tt.

## The aac_detect layout

![aac_detect layout](aac_detect_layout.png)

The rectifier and its replica are drawn in common centroid, with the load and setting-string resistors in one interleaved array (README, Layout of aac_detect). The extracted block holds its zero-swing offset within -2.86 to 0.23 mV and its setting level at 0.186 V over the three corners (`signoff run signoff/aac_detect.toml` in CI, daecba6), in 3883 um2.

## Limits of this data

- Phase noise is an estimate from .noise. It misses the stretch goal of -112 dBc/Hz at every corner, by 22 dB at fast_hot, and it leaves out the pair's own 1/f noise.
- Some devices exceed the 1.98 V rating at release and through a power-down from regulation, and fail it; no row judges them yet (Power-down and start-up above, and signoff/pending).
- The model's start-up envelope is not fitted and runs slower than the transistors'.
- The figures are from schematics with estimated wire loads, except for aac_detect, which is extracted. The other analog blocks, aac_tank among them, are not drawn.
- At ss with low resistors and capacitors (1.62 V, -40 C), a crossing outside the three sign-off corners, the schematic detector's zero-swing offset was -3.13 mV, beyond the drawn detector's own limit of 3 mV (doc/crossings.md, run at d570f57, before the follower header driver of 19a0744 changed). The swing rows at slow_cold are met.
