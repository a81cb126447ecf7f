# Model swing against tank Q and ISET

The model bench (`signoff sim signoff/aac_osc.toml model`) runs its block benches once at each corner and writes their results to model.json in its run folder. model/sweeps.py takes those results and the model's equations to give the regulated swing at other tank Q and ISET values, with no further simulation. You can remake this record with `make model-sweeps`, which runs the bench at the three corners and then the sweeps.

## How the sweeps are made

The detector's zero-swing point S0 comes from VDET - REPS against the swing on the detector bench, where it crosses the setting level VREF - REPS. The setting level is the setting current times the string, so an ISET error scales it and moves S0 along that curve.

A fully switched pair gives a swing proportional to I R_p. The tail current for S0 at Q = 10 is read from the core bench's grid (settled swing and supply current against the tail gate) and scaled by 10 / Q for another tank. The tail gate for that current comes from the core's zero-swing tail curve, shifted to agree with the grid at Q = 10. The envelope gain dS/dV_TAIL is then S0 / I times the tail's transconductance.

The amplifier needs its Q = 10 input error plus (V_TAIL - V_TAIL at Q = 10) / A to hold the new tail gate, so the swing is S0 - (e / k_d) T / (1 + T) with T = A k_d dS/dV_TAIL. A tank starts only if the pair's small-signal G_m at the park current exceeds 2 / R_p, which is the last column.

The sweeps leave out what the block benches do not hold at Q = 10: the change of the core's common mode and of its 2f ripple with the tail current, the detector's response to the distorted waveform of a low-Q tank, the pair's headroom at the large currents of Q = 4 and 6, and the change of the amplifier's bias with ISET. The tank-Q bench (qsweep) measures the real dependence on transistors, and the model's flat result against Q shows that the loop's finite gain is not what sets it.

## Results

The tables below were printed by `python3 -m model.sweeps build/runs/model_tt build/runs/model_slow_cold build/runs/model_fast_hot`, from the block results of `signoff sim signoff/aac_osc.toml model --corner CORNER --out build/runs/model_CORNER -j 1` at each corner (model, with schematic blocks and the extracted aac_detect).

### tt, 1.8 V, 27 C

Bench model swing 0.8156 V, transistors 0.8207 V.

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 4 | +0 | 784 | 1.498 | 0.893 | 0.8131 | -0.30 | yes |
| 6 | +0 | 1176 | 0.999 | 0.833 | 0.8143 | -0.15 | yes |
| 8 | +0 | 1568 | 0.749 | 0.797 | 0.8151 | -0.06 | yes |
| 10 | +0 | 1960 | 0.599 | 0.773 | 0.8156 | +0.00 | yes |
| 15 | +0 | 2941 | 0.399 | 0.735 | 0.8163 | +0.10 | yes |
| 20 | +0 | 3921 | 0.300 | 0.712 | 0.8168 | +0.15 | yes |
| 25 | +0 | 4901 | 0.240 | 0.695 | 0.8171 | +0.19 | yes |
| 30 | +0 | 5881 | 0.200 | 0.682 | 0.8174 | +0.23 | yes |

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 10 | -20 | 1960 | 0.500 | 0.755 | 0.6768 | -17.01 | yes |
| 10 | -10 | 1960 | 0.549 | 0.764 | 0.7463 | -8.49 | yes |
| 10 | +0 | 1960 | 0.599 | 0.773 | 0.8156 | +0.00 | yes |
| 10 | +10 | 1960 | 0.653 | 0.782 | 0.8845 | +8.45 | yes |
| 10 | +20 | 1960 | 0.707 | 0.791 | 0.9530 | +16.85 | yes |

### slow_cold, 1.62 V, -40 C

Bench model swing 0.7955 V, transistors 0.7989 V.

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 4 | +0 | 784 | 1.404 | 0.906 | 0.7934 | -0.26 | yes |
| 6 | +0 | 1176 | 0.936 | 0.856 | 0.7945 | -0.13 | yes |
| 8 | +0 | 1568 | 0.702 | 0.826 | 0.7951 | -0.05 | yes |
| 10 | +0 | 1960 | 0.562 | 0.806 | 0.7955 | +0.00 | yes |
| 15 | +0 | 2941 | 0.374 | 0.774 | 0.7962 | +0.08 | yes |
| 20 | +0 | 3921 | 0.281 | 0.754 | 0.7966 | +0.14 | yes |
| 25 | +0 | 4901 | 0.225 | 0.740 | 0.7969 | +0.17 | yes |
| 30 | +0 | 5881 | 0.187 | 0.729 | 0.7971 | +0.20 | yes |

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 10 | -20 | 1960 | 0.467 | 0.790 | 0.6598 | -17.06 | yes |
| 10 | -10 | 1960 | 0.515 | 0.798 | 0.7279 | -8.50 | yes |
| 10 | +0 | 1960 | 0.562 | 0.806 | 0.7955 | +0.00 | yes |
| 10 | +10 | 1960 | 0.608 | 0.813 | 0.8623 | +8.40 | yes |
| 10 | +20 | 1960 | 0.654 | 0.819 | 0.9287 | +16.75 | yes |

### fast_hot, 1.98 V, 85 C

Bench model swing 0.8473 V, transistors 0.8506 V.

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 4 | +0 | 784 | 1.712 | 0.897 | 0.8444 | -0.34 | yes |
| 6 | +0 | 1176 | 1.141 | 0.825 | 0.8459 | -0.17 | yes |
| 8 | +0 | 1568 | 0.856 | 0.783 | 0.8467 | -0.07 | yes |
| 10 | +0 | 1960 | 0.685 | 0.754 | 0.8473 | +0.00 | yes |
| 15 | +0 | 2941 | 0.457 | 0.710 | 0.8482 | +0.11 | yes |
| 20 | +0 | 3921 | 0.342 | 0.683 | 0.8488 | +0.17 | yes |
| 25 | +0 | 4901 | 0.274 | 0.664 | 0.8491 | +0.22 | yes |
| 30 | +0 | 5881 | 0.228 | 0.650 | 0.8494 | +0.25 | yes |

| Q | ISET % | R_p (ohm) | tail (mA) | VTAIL (V) | swing (V) | from Q = 10 (%) | starts |
|---|---|---|---|---|---|---|---|
| 10 | -20 | 1960 | 0.565 | 0.732 | 0.7070 | -16.56 | yes |
| 10 | -10 | 1960 | 0.623 | 0.743 | 0.7772 | -8.27 | yes |
| 10 | +0 | 1960 | 0.685 | 0.754 | 0.8473 | +0.00 | yes |
| 10 | +10 | 1960 | 0.745 | 0.765 | 0.9172 | +8.25 | yes |
| 10 | +20 | 1960 | 0.808 | 0.775 | 0.9868 | +16.47 | yes |
