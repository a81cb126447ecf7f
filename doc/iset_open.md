# Release with the ISET pin open

If the host leaves ISET open, the macro has no setting current and must stay off. `make iset-open` holds PD high for 1 ms with nothing on the pin but its 0.3 pF of route, releases PD and simulates 2.5 us more at fast_hot (ff, 1.98 V, 85 C), where leakage is largest. The deck is benches/iset_open.spice, run by `signoff sim signoff/aac_osc.toml iset_open --corner fast_hot`, on the schematic blocks with the extracted aac_detect. No row judges it, and CI does not run it.

| Figure | Value |
|---|---|
| Supply current in power-down, average over the last 100 us | 3.0 nA |
| Supply current after release, average over the last 0.5 us | 9.3 nA |
| Highest PDB after release | 56 uV |
| Highest DONE after release | 0.060 V |
| Highest COMP after release | 0.27 mV |
| ISET pin at the end | 0.071 V |
| Precharge sense SS, highest after release and at the end | 0.345 V, 0.334 V |
| Precharge senses SK and SV, lowest after release | 1.974 V, 1.979 V |

The precharge never ends, the core switch stays open, COMP stays low and READY cannot rise. The macro draws only leakage. The sense nodes stay on their "not ready" side, held there by the off devices on SS, SK and SV. SS still rises to 0.34 V, because its source unit sits just below threshold with no current on the setting line, which is well below the trip of the inverter that reads it. Before the off devices were added, SS rose to 0.40 V in the same run, and an earlier 2.5 us run at fast_hot had it drift by 0.415 V.

When the host then drives ISET, the precharge runs as after any power-down. Restarting the current with PD low is the host case 1 of the startup bench.
