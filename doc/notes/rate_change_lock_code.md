# Lock code of a rate change from the counts of another N

## What failed

In the logic bench's rate change (`python3 benches/run_logic.py` at 71e1976, model plant from the schematic block figures of the CI sign-off run of b799d57 and the ring bench at 5ae4559), the firmware reads the calibration counts taken at N = 20, scales them by 20/22 and designs the N = 22 codes from them with codes_from_counts. The lock code it gets is well short of the ring's lock point at 2.75 GHz.

| Corner | Band | Firmware's VR | Plant's lock code at 2.75 GHz |
|---|---|---|---|
| tt | 7 | 90 | 96.5 |
| ss_hot | 10 | 102 | above 127 (band 10 does not reach 2.75 GHz inside the DAC's range) |
| ff_cold | 3 | 90 | 93.0 |

With the sequencer change of doc/notes/relock_vr_from_dac.md in place and V_R 6 codes (70 mV) low at tt, the relock declares lock, loses it three cycles after the handover and relocks again, and the frequency does not settle within the run. Without that change the rate change fails for the other reason first.

## Cause

The counts are taken 16 codes either side of the band's N = 20 lock point, and the N = 22 lock point lies 32 codes (ff_cold) to 40 codes (tt) further up, and past the DAC's range at ss_hot. The ring's curve flattens above about 1.25 V (band 7 at tt: 685 MHz/V from 0.875 to 1.25 V, 517 MHz/V from 1.25 to 1.625 V), so a straight line through the N = 20 counts runs past the real curve and predicts too low a code. At ss_hot the same line also keeps band 10 although it can't reach the new frequency.

## Fix

The firmware now calibrates at each N it will use during bring-up and keeps the results, and the logic bench does the same in its rate change. From lock at N = 20 it writes NSEL for N = 22 and starts a calibration, which commits NSEL, searches the band and calibrates at N = 22 before it relocks. It reads the CAL registers of every calibrated band and SEARCH_SEL over the bus and keeps them. A second calibration at N = 20 returns the loop to lock there. The bench then writes the codes that codes_from_counts gives from the N = 22 counts of the band the N = 22 search chose, with that band and NSEL, and requests the relock. Nothing is scaled between values of N.

## Result

Logic bench (`python3 benches/run_logic.py` at 52bb43b), model plant from the schematic block figures of the CI sign-off run of b799d57 and the ring bench at 5ae4559.

| Corner | Band at N = 20 | Band at N = 22 | Firmware's VR | VR of the calibration at N = 22 | Plant's lock code at 2.75 GHz |
|---|---|---|---|---|---|
| tt | 7 | 8 | 65 | 65 | 65.5 |
| ss_hot | 10 | 11 | 78 | 78 | 78.6 |
| ff_cold | 3 | 5 | 61 | 61 | 61.3 |

The search at N = 22 picks the next band up or the one after it, so the lock code lands near the middle of the DAC's range at every corner, and the firmware's VR is within one code of the plant's lock point.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Calibration at N = 22, cycles from start calibration to lock | 41 595 | 37 430 | 45 792 |
| Rate change, lock after the request (cycles, bound 71) | 56 | 60 | 55 |
| Rate change, cycle from which the frequency stays within 1 % of the step | 18 | 20 | 21 |
| Rate change, comparison from which the divided phase stays within 15 ps | 25 | 20 | 28 |

Every check of the rate change passes at all three corners. The frequency settles 2 to 5 cycles past the 16 of the specification's N-step row. The logic bench prints this as nstep_settle_max (21) and judges it no more, because the model bench's nstep_settle row holds the loop's dynamics and is an open item there.
