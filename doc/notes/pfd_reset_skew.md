# Offset between the UP and DN pulses

## What failed

In the first PFD, the DN pulse was about 40 ps wider than the UP pulse for the same phase error. The difference of the two pulse widths was 35 ps at +30 ps error and 2 ps at -30 ps. This was seen at tt on the schematic PFD driving two level shifters.

## Cause

The DN flip-flop was reset through a three-input nor (the internal reset, rst and force_up), while the UP flip-flop used a two-input nor. The three series pmos devices of the larger gate release the reset later.

## Fix

Both reset gates are now three-input nors. force_up now also holds the UP flip-flop in reset, so UP is exactly the force_up level and no set flip-flop is left behind when force_up falls. The difference of the pulse widths is now within 3 ps at zero error.
