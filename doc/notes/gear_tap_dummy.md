# Gear switch charge reached vctrl through the tap

## What failed

The first loop_filter had the gear transmission gate from the tap to vc1 with a half-size dummy on each terminal and a gate ramp of about 30 ns. The gear charge bench, with vctrl and vc1 held at 0.5, 1.25 and 2.0 V, put 1.9 fC into vctrl at 0.5 V (tt), against the 1 fC limit. Almost the same charge left vc1, so the switch was moving charge from C1 to C2 rather than injecting it.

## Cause

With a slow edge the channel empties into the low-impedance side while it still conducts, and that side is vc1 (C1, or the held pin). The tap-side dummy then forms its channel after the main device is off and draws all of its half-size charge from the tap, which reaches vctrl through R1a. The overlap kick of the main devices after turn-off lands on the tap as well.

## Fix

- The nmos and pmos of the gate are equal in width, so their overlap kicks after turn-off cancel (their gates are complementary ramps).
- The half-size dummy units sit on vc1, where the channel charge goes. The nmos side carries one and a half units because the nmos charge dominates at 0.5 V.
- Small trim dummies on the tap (1.4 um nmos, 2.8 um pmos) null the remainder at 0.5 and 2.0 V.

After the fix the gear charge bench gives at most 0.6 fC into vctrl at tt and 0.75 fC at ff_cold (schematic, held pins). The trim is tuned and will move with layout parasitics, so the bench must be rerun on the extracted filter.

## Crossings

At ff_hot_low the gear put 1.01 fC into vctrl at 2.0 V, and at ss_cold 1.20 fC at 1.25 V, both
against the 1 fC limit (schematic, relock bench, runs relock_gear). The trim cannot serve both: a
larger pmos tap trim brings ff_hot_low down at 2.0 V but drives ss_cold further negative at 1.25 V
(3.3 um gave +0.37 and -1.55 fC), and ff_cold is already +0.62 fC at 0.5 V, where an nmos trim
would add to it.

The whole switch and every dummy are now three quarters of their size (6 um main devices), so every
charge scales down with them. The gear resistance with the switch closed rises from 8.59 to 8.81 kOhm
at tt (r1a_ohm), which the model takes from the bench. The largest charges into vctrl are now 0.83 fC
(ff_hot_low, 2.0 V) and 0.71 fC (ss_cold, 1.25 V); every corner is in relock_results.
