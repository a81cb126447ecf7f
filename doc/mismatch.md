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

After sizing:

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

The groups do not add exactly in squares, because 100 samples estimate each sigma within about 7%.

## Transient runs

`signoff run signoff/aac_osc.toml` (30 seeded samples at tt, schematic blocks with the extracted aac_detect) gives a swing sigma over mean of 1.54%, against the 2% row. That meets the row but not the 1.5% aimed for, so the margin stays open. A second attempt, a tail of 8 uA in aac_amp with a 5.4 pF compensation capacitor, kept 64.7 degrees of phase margin at slow_cold with Q = 20, but moved READY past the end of the 1.2 us mismatch deck in 25 of 30 samples, and was not taken.

`make mismatch-long` (100 samples, same netlists, 1.2 us deck) gave no figure: in 15 of the 100 samples READY rose after the deck's end, which the mismatch measurement refuses, so swing and READY drops were not judged. The deck now runs 1.5 us, and the 100-sample run has to be repeated with it.
