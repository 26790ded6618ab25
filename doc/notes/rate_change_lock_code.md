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

A rate change needs counts around its own lock point. The firmware can run a calibration at each N once at bring-up (start calibration with NSEL set) and keep the CAL registers of each, then write the kept codes and NSEL at a rate change. Calibrating again at the new N at every change also works, but takes 37,000 to 50,000 reference cycles. Neither was built here, and the logic bench still plays the firmware with the counts of N = 20, so the rate change stays a listed miss at tt and ss_hot.
