# Relock gains without the narrow pump's charge

## What failed

The Faiplace architecture gives a nominal relock setting in its Relock section: k1 = +1.8 ns/V, k2 = +0.13 ns/V and a relock pump of 2.0 mA at N = 20 and 500 MHz/V. In the model this setting does not place the sampled poles at the origin. With those gains the largest pole radius is 0.39, and with their codes (k1 = 14, k2 = 10, boost = 31) it is 0.29.

## Cause

Those figures come out of the sampled plant when the narrow pump is left out. The narrow pump stays on during relock and puts its 50 uA into vctrl on every pulse, so the pump current during a pulse totals 2.02 mA, not the relock pump alone. Solving Ackermann's formula with the narrow charge left out gives 1.78 ns/V, 0.136 ns/V and 2.02 mA, which matches the nominal setting.

## Fix

The model solves for the relock pump with the narrow charge included. At the design point (model, nominal parameters, `python3 -m model.run --print`) we get:

| Figure | Value |
|---|---|
| relock pump | 1.972 mA |
| k1 on V_C1 - V_R | +1.664 ns/V |
| k2 on V_C2 - V_R | +0.128 ns/V |
| codes k1, k2, boost, icp | 13, 10, 32, 25 |
| pole radius at those codes | 0.118 |

The sum of the two pump currents is what the deadbeat fixes, so calibration must set the boost code from the narrow code it has just written. Both scale exactly with N/K, and k1, k2 with K/N.

The 90 degree step still settles in 6 cycles with the nominal setting's codes, because the first cycles are saturated and the linear poles only set the tail. The pole radius matters for loop-gain and delay-gain errors, which add to it.
