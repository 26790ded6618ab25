# Divider chain at the redesigned ring's top of band

The divider bench counts at 2.0 GHz, 3.0 GHz and the top of the highest band, because band search can run the ring at band 15 with vctrl at 2.0 V. With the resistor-referenced CML tails the ring's top came down at every corner, so the bench's top of band (TOP_OF_BAND in the bench) is now 5 % above the ring bench's band 15 at 2.0 V.

| Corner | Band 15 at 2.0 V (GHz) | Top of band counted (GHz) | Before (GHz) |
|---|---|---|---|
| tt | 4.77 | 5.01 | 5.7 |
| ss_hot | 3.78 | 3.97 | 4.6 |
| ff_cold | 5.87 | 6.16 | 7.0 |
| ss_cold | 4.20 | 4.41 | 5.0 |
| ff_hot_low | 5.26 | 5.52 | 6.0 |

## Results

Each column is one run of `SIGNOFF_CORNER=CORNER python3 benches/run_divider.py` (schematic), with its ngspice runs in build/runs/CORNER/ (divider_onset, divider_2ghz, divider_3ghz and divider_ followed by the top of band). None needed a rerun.

| Figure | Limit | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| Cases not counting 2M, of 15 (count_errors) | 0 | 0 | 0 | 0 | 0 | 0 |
| Least modulus setup slack at cell 1 (ps) | at least 0 | 366.2 | 333.4 | 310.2 | 303.1 | 314.1 |
| Highest base-collector voltage (V) | | 0.379 | 0.445 | 0.300 | 0.311 | 0.465 |
| Saturation onset (V) | | 0.828 | 0.710 | 0.905 | 0.888 | 0.728 |
| Saturation margin (V) | at least 0 | 0.449 | 0.265 | 0.605 | 0.577 | 0.262 |
| Highest collector-emitter voltage, power-up included (V) | at most 1.6 | 1.467 | 1.315 | 1.582 | 1.507 | 1.308 |
| CPU minutes, all ngspice processes | | 3.41 | 3.04 | 4.71 | 3.64 | 2.27 |

The least setup slack is 60 to 110 ps larger than in the runs at the old top of band (note on the divider chain results). A second run at tt made before the bench's measurements moved into measure/ printed the same figures with 4.27 CPU minutes, which shows how far the CPU time moves with the load on the machine.
