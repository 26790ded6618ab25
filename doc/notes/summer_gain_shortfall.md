# Summer gain short of the k1 LSB after the hold fix

## What failed

With the output hold corrected (sample_track_polarity), the summer bench gave k1 = 1.13 ns/V at code 14 at tt, 0.95 ns/V at ss_hot and 1.53 ns/V at ff_cold, against 1.8 ns/V (0.125 ns/V per LSB). Before that fix, with the output tracking for most of the cycle, the same bench gave 1.71 ns/V at tt. The k2 path gave 0.096, 0.090 and 0.129 ns/V at code 10, against 0.13 ns/V. All figures come from the schematic, run_relock.py summer bench.

## Cause

The hold node never settled. The track window was only about 1.4 ns, because sample rose 0.5 ns after ref_out and the level shifter added more, and the hold switch was a 0.5 um nmos and 1 um pmos thick-oxide pair. At a hold voltage near 1.45 V the nmos hardly conducts, and the pmos alone drove 54 fF plus the 8 um by 1 um gate of the output device. A single summer pair at tt (run relock2_wave) showed the hold node 34 mV short of the summing node at the end of the track, and still converging over the following samples. The bench reads the delay at the fifth reference edge, so it saw only part of the input step.

We first suspected kicks from ref_delay onto the held gate. During the hold the node was flat to within 1 mV in that run, so the kicks were not the cause of the gain loss. They do matter for the memory of the hold (hold_memory).

## Fix

- The hold switch is 2 um nmos and 4 um pmos with half-size dummies on the hold side, and the hold MIM is 24 fF.
- sample rises with ref_out (hold_instant_spread), and the level shifter's weak pull-up drives only a small inverter, so the track window is about 2 ns.
- The summing diode and the output device are 0.5 um long with the same ratio, which cuts the summing node capacitance by four.
- The k1 coupling divider was changed from 100/84 fF to 100/44 fF (alpha from about 0.5 to 0.65), which puts the LSB near 0.14 ns/V at tt.

## Result

Schematic, run_relock.py summer bench (runs relock2_summer at each corner).

| corner | k1 per LSB (ns/V) | k2 per LSB (ns/V) | delay at zero input (ns) |
|---|---|---|---|
| tt | 0.141 | 0.0134 | 2.39 |
| ss_hot | 0.120 | 0.0129 | 2.69 |
| ff_cold | 0.156 | 0.0153 | 2.10 |

At ss_hot the k1 LSB stays 4% under 0.125 ns/V. The spread over corners went from 0.068 to 0.110 ns/V before the fix to 0.120 to 0.156 ns/V after it. The model's 1.68 ns/V at tt is then code 12, and twice that at ff_cold is code 22.

The model still takes the measured gains per corner, because calibration measures the delay gain through the summer.

The summer output now drives a reciprocal cell and a held-current limit (relock_delay_limits), and
its gains are in relock_results. The figures above belong to the first cut.
