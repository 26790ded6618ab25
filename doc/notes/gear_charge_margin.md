# Gear switch charge after the ramp

## What failed

When the gear opens during the handover ramp, its charge into vc1 shifts the divided phase long after the deadbeat has settled. With 20 fC into vc1 the model's 90 degree relock settles only at cycle 29, against the specification's 24. With 4 fC into vctrl it still passes, at cycle 21 (model, nominal parameters, gear opening at ramp step 6).

| Charge into vc1 | Charge into vctrl | Largest phase excursion after the gear opens | 90 degree settling (cycles) |
|---|---|---|---|
| 10 fC | 1 fC | 11 ps | 6 |
| 20 fC | 0 | 22 ps | 29 |
| 0 | 2 fC | 9.5 ps | 6 |
| 0 | 4 fC | 19 ps | 21 |

## Cause

By the time the gear opens, the relock pump is at a quarter of its current and the loop is close to the narrow loop, whose poles are near |z| = 0.89. Charge left on C1 moves the ring frequency, and the narrow pump needs about 200 ps of total pulse width to remove 10 fC. The phase excursion therefore grows for a few cycles and decays slowly.

## Fix

No change to the design. The gear switch limits (1 fC into vctrl, 10 fC into vc1) hold the excursion to about 11 ps, and they are rows of the relock bench. We note that the margin is only a factor of two. The model reads the measured charges (`gear_charge_vc1_c`, `gear_charge_vctrl_c`) and uses the limits when the bench gives none.
