# Tone at VREF

The phase-noise estimate turns the amplitude loop's noise into frequency noise in three steps: noise at the comparison of VDET with VREF moves the swing by v / k_d times T / (1 + T), and the swing moves the frequency by the slope K_s. `make injection` checks that chain once on the whole transistor circuit. It runs aac_analog at tt with the reference tank at Q = 10 and a sinusoidal current of 80 nA at 100 kHz into VREF, for 3 us of settling and two whole periods of the tone (benches/inject.spice, run by measure/inject.py as `signoff sim signoff/aac_osc.toml inject --corner tt`). measure/inject.py takes the frequency of each tank cycle from its rising zero crossings, averages VREF, VDET and VTAIL over each cycle, takes the swing from the half-cycle peaks, and locks in on the tone over the two periods. CI does not run it.

| Figure | Value |
|---|---|
| VREF tone, peak | 4.07 mV |
| VDET tone, peak | 4.06 mV |
| Swing tone, peak | 11.2 mV about 0.807 V |
| Frequency deviation at 100 kHz, peak | 3.09 kHz, in phase with VREF |
| Frequency deviation at 200 kHz, peak | 1.88 kHz |
| Frequency deviation over the VREF tone | +0.760 MHz/V |
| Frequency deviation over the swing tone | +0.275 MHz/V |
| Mean frequency | 257.21 MHz |

These are from `make injection` on commit bffa022 (schematic blocks with the extracted aac_detect), which took 11.8 minutes of CPU on one thread. The loop follows the tone (VDET moves with VREF within 0.4%), and the swing and VTAIL had settled before the window (the two tone periods agree within 2 uV of swing).

## Against the model

The model bench at tt in CI, bffa022, on the same netlists, gives a detector slope of 0.2746, a loop that passes 0.9956 of the comparison's noise at 100 kHz, and K_s = +0.279 MHz/V. It therefore predicts 1.013 MHz/V of frequency deviation per volt at VREF, 2.5 dB above the 0.760 MHz/V of the injection. Most of the difference lies in the swing, which moves by 2.76 V per volt at VREF in the whole circuit against the model's 3.63 V/V (2.4 dB). The slope agrees within 0.13 dB. The model's loop term at tt is thus about 2.5 dB pessimistic, which is small beside the spread of K_s over the corners.

The frequency also carries a tone at twice the injected frequency, because the regulated swing sits near the top of frequency against swing at tt, where the frequency follows the square of the swing's excursion. For noise of the size that the loop leaves, this term is negligible.
