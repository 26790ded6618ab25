# Relock pump code runs out at high lock voltages

## What failed

In the model's lock voltage sweep with block figures, the deadbeat asks for more relock pump
current than boost code 63 gives (64 uA a code at tt) in 2 of 25 cases at tt and 7 of 25 at
ss_hot. The worst case, ss_hot at N = 24 and a 1.9 V lock voltage, needs 6.74 mA (code 104). With
boost held at 63 its poles leave the origin and the 90 degree relock takes 16 cycles against 5 at
the bench's own lock point (model, `make model-dr2 BLOCKS=build/runs/ss_hot/model/blocks.json`).

| Corner | Cases clamped | Worst relock (cycles) | Relock pump needed, N = 24 at 1.9 V |
|---|---|---|---|
| tt | 2 (1.9 V at N = 22 and 24) | 9 | 4.71 mA |
| ss_hot | 7 (every N at 1.9 V, N = 22 and 24 at 1.6 V) | 16 | 6.74 mA |
| ff_cold | 0 | 8 | |

## Cause

The relock pump current that places the poles goes as N over the ring gain. The band's tuning
curve flattens towards 2.0 V: at tt band 7 gives 211 MHz/V between 1.625 and 2.0 V against about
600 MHz/V around 1.25 V (ring bench through the model bench at tt), and at ss_hot band 10 gives
168 MHz/V there.

## Fix

None in the circuit yet. Band search picks the band whose lock voltage is nearest mid-range, so
locks near 1.9 V should not occur in use, and the clamped cases still settle well inside 24
cycles in the model. The sweep reports the clamped cases (codes_clamped_cases) so that a change to
the ring or the boost range shows here.

## Result

Open. In the sweep the model holds each code at the end of its range (gains_to_codes with clamp).
The calibration logic and the firmware must clamp in the same way, because a wrapped boost or
feedback code would put the poles far outside the unit circle.
