# Swing under mismatch

The loop holds VDET at VREF, so every offset between the rectifier and its reference moves the swing. A shift of the setting level VREF - REPS, an offset of the rectifier against the replica (RECT - REPS at zero swing) and the amplifier's input offset all add at the detector input, and the swing moves by that sum over the detector's incremental slope. The slope is 0.293 V of VDET per volt of swing at tt, taken from two settled runs of the mismatch deck with ISET at 1.2 V and 1.26 V across the host resistor (0.7948 V and 0.8273 V of swing, schematic). So 1 mV at the detector input is 0.43% of a 0.8 V swing.

## Contributors

doc/mismatch_contributors.py finds the share of each group of matched devices. It runs aac_detect, aac_bias and a servoed aac_amp at zero swing with the kit's mismatch on for one group at a time and off for the others, lets the release precharge finish in a short transient, and reads the setting level, the zero-swing offset and the amplifier's offset. The testbench's host mirror and resistor are placed without mismatch, because their error belongs to the host's I_SET budget. The figures are schematic, tt, 100 seeded samples a group, and come from `make mismatch-contributors` (the script's output is pasted here as it printed).

Before sizing (first-cut amplifier with a W L of 26 um2 input pair, host source an ideal copy of its reference current):

| Group | Input-referred sigma (mV) | Swing sigma over mean (%) |
|---|---|---|
| follower quad | 0.94 | 0.40 |
| R_L strings | 0.19 | 0.08 |
| setting string R_SET | 0.48 | 0.21 |
| setting source and sink copies | 1.47 | 0.63 |
| I_SET mirrors in aac_bias | 1.31 | 0.56 |
| amplifier input pair | 2.42 | 1.04 |
| amplifier mirror load | 2.15 | 0.92 |
| amplifier bias and tail | 0.16 | 0.07 |
| all devices | 4.08 | 1.75 |

The amplifier's input pair was the largest term, so its W L went from 26 to 64 um2 at the same W/L of 1, which keeps its gm/Id. Its larger gate capacitance on VDET moved the filter's lower pole down, so R2 of aac_lpf was cut to hold the pole above 10 times the Q = 20 crossover. A larger mirror load (36 um2) was tried as well, but its pole near 10 MHz cost 3 degrees of phase margin at slow_cold with Q = 20, so the load stayed at 16 um2.

After the first sizing (the mirror load still 16 um2, the I_SET mirrors of aac_bias in one group):

| Group | Input-referred sigma (mV) | Swing sigma over mean (%) |
|---|---|---|
| follower quad | 0.90 | 0.39 |
| R_L strings | 0.36 | 0.16 |
| setting string R_SET | 0.57 | 0.25 |
| setting source and sink copies | 1.31 | 0.56 |
| I_SET mirrors in aac_bias | 1.68 | 0.72 |
| amplifier input pair | 1.40 | 0.60 |
| amplifier mirror load | 1.94 | 0.83 |
| amplifier bias and tail | 0.22 | 0.10 |
| all devices of the macro | 3.04 | 1.31 |

The mirror load then led. Its share went down with a load of W = 4 um and L = 8 um (32 um2 at a W/L of 0.5), which halves both its threshold spread and its gm against the pair's. Its pole moves from about 25 MHz to 9 MHz and cost 2.8 degrees at slow_cold with Q = 20, so the compensation resistor went from 2.6 to about 6.7 kohm, which puts the zero near 6.4 MHz. The loop bench then gives 69.6 degrees at slow_cold with Q = 20 and 62.0 degrees at ss with low passives (doc/crossings.md), and 1.10 MHz of crossover at tt with Q = 10. The I_SET group of aac_bias is now split by pair.

After the second sizing, as built:

| Group | Input-referred sigma (mV) | Swing sigma over mean (%) |
|---|---|---|
| follower quad | 0.84 | 0.36 |
| R_L strings | 0.33 | 0.14 |
| setting string R_SET | 0.57 | 0.24 |
| setting source and sink copies | 1.37 | 0.59 |
| I_SET diode and its copy in aac_bias | 0.88 | 0.38 |
| source diode and its sink copy in aac_bias | 1.36 | 0.58 |
| sink diode in aac_bias | 0.37 | 0.16 |
| other devices of aac_bias | 0.54 | 0.23 |
| amplifier input pair | 1.40 | 0.60 |
| amplifier mirror load | 1.09 | 0.47 |
| amplifier bias and tail | 0.29 | 0.12 |
| all devices of the macro | 2.69 | 1.15 |

The groups do not add exactly in squares, because 100 samples estimate each sigma within about 7%.

## Transient runs

Three sizings were run through the mismatch bench (30 seeded samples at tt, schematic blocks with the extracted aac_detect):

| Attempt | Swing sigma over mean | Result |
|---|---|---|
| Amplifier pair 64 um2, load 16 um2 (`signoff run signoff/aac_osc.toml`) | 1.54% | meets the 2% row, not the 1.5% aimed for |
| Also a tail of 8 uA and a 5.4 pF compensation capacitor | not judged | 64.7 degrees at slow_cold with Q = 20, but READY came after the end of the then 1.2 us deck in 25 of 30 samples, not taken |
| Load 32 um2 at W/L of 0.5, zero resistor 6.7 kohm (`signoff sim signoff/aac_osc.toml mismatch --corner tt`) | 1.30% | taken, READY drops 0 in every sample |

`make mismatch-long` runs the same bench on 100 seeded samples (`signoff sim signoff/aac_osc.toml mismatch --corner tt --samples 100 --out build/mismatch-long`, the sizing of that time, before the compensation was rescaled to 2.7 pF and VTAIL given 1 pF of its own, and not rerun since). It gives a swing sigma over mean of 1.12%, swings from 0.798 to 0.843 V, and no READY drop in any sample. An earlier run of the 1.2 us deck gave no figure, because READY rose after the deck's end in 15 of the 100 samples, which the measurement refuses. The deck now runs 1.5 us.
