# Divider chain results

The divider bench drives tap buffer 0 from a 0.4 V ring phase behind 420 Ohm, loads the tap with four lane buffers and cml_div2, and takes every current of the chain from the bias block. Each corner runs three ngspice processes, one for each input frequency (2.0 GHz, 3.0 GHz and the top of the highest band from the bench's table), and each process steps M through 12, 8, 9, 11 and 10. Every case leaves out the fb period cut by the program change and one more, then counts the input cycles of the next period.

## Runs

Each column is one run of `SIGNOFF_CORNER=CORNER python3 benches/run_divider.py`, from the schematic, with its ngspice folders in build/runs/CORNER (divider_2ghz, divider_3ghz, the top of band and divider_onset). None needed a rerun.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| Top of the highest band (GHz) | 5.7 | 4.6 | 7.0 | 5.0 | 6.0 |
| Cases not counting 2M, of 15 (count_errors) | 0 | 0 | 0 | 0 | 0 |
| Least modulus setup slack at cell 1 (ps) | 267 | 226 | 239 | 198 | 253 |
| Longest delay from tap 0 to fb (ps) | 752 | 1115 | 577 | 1023 | 706 |
| Highest base-collector voltage (V) | 0.338 | 0.436 | 0.335 | 0.312 | 0.447 |
| Saturation onset (V) | 0.828 | 0.710 | 0.905 | 0.888 | 0.728 |
| Saturation margin (V) | 0.490 | 0.274 | 0.569 | 0.576 | 0.281 |
| Highest collector-emitter voltage, power-up included (V) | 1.467 | 1.314 | 1.582 | 1.506 | 1.308 |
| Chain current from avdd, without the four 50 uA references (mA) | 1.88 to 1.96 | 1.93 to 2.16 | 1.82 to 1.91 | 1.43 to 1.45 | 2.37 to 2.70 |
| Chain current from dvdd (mA) | 0.18 to 0.33 | 0.12 to 0.23 | 0.29 to 0.46 | 0.14 to 0.23 | 0.16 to 0.33 |
| CPU minutes, all ngspice processes | 3.84 | 4.13 | 5.41 | 4.96 | 4.05 |

The chain currents are averaged from the start of counting to the end of each run, so they differ between the three runs of a corner, most at the hot corners, where the bias block is still coming up (see the note on the divider bench run time). The dvdd current grows with the input frequency.

Every one of the 75 cases also counted 2M in its settling period.

## Settling after a program change

The program bits change asynchronously to fb, as a register write would. In an earlier run at ff_hot_low, 3 GHz (gear, 32 steps a cycle, M stepped from 8 to 12), the change from 11 to 12 gave two fb periods of 13 input cycles after the period it cut. An odd count means fb had a runt edge, so a change of the program bits can disturb more than the period it falls in, and the bench leaves one more period out before it counts. We have not traced the runt to a stage of the TSPC cells.
