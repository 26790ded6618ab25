# Slow preset from the DAC switch tree

## What failed

The first vref_dac selected its tap through a binary tree of seven transmission gates in series. Its output resistance at code 127 was 13.3 kOhm, and a step from code 0 to code 127 into 3.2 pF had not reached 1 % of its final value 190 ns later (schematic, tt). The preset of C1 must finish in about 10 reference cycles (80 ns).

## Cause

At the upper codes the nmos of every gate is nearly off, so the pmos alone carries the current, with about 1.6 kOhm per gate at 2.0 V. Seven of them in series outweigh the string itself.

## Fix

We replaced the tree with a two-level decode: one-hot column lines pick a tap in each group of eight and one-hot group lines connect one group to vr. Only two wider gates are in series now. The output resistance at code 127 is 3.9 kOhm, and the full-scale step settles to 1 % in 74 ns at tt.

## Replaced by an R-2R ladder

The two-level decode still took 736 devices (525 MOS and 211 rppd). In the loop deck this one DAC cost more matrix load than most of the signal path, so we replaced the string and its switches with a 7-bit R-2R ladder, 44 devices in all.

- The ladder legs are switched between avdd and avss by inverters, so the rails are the only references. The code-dependent ladder current then needs no buffered taps, and vr keeps scaling with avdd as the string did.
- A divider of two rppd resistors on the ladder output maps 0 to 2.5 V onto 0.5 to 2.0 V. The output resistance is about 4.4 kOhm (0.6 of the ladder's R plus the divider).
- The on resistance of a leg driver (about 0.4 kOhm) adds to its 2R and left the code 63 to 64 step one LSB short (DNL of -1.06 LSB at tt). Every leg resistor is now 1.5 um shorter than the 2R unit, which brings the DNL within -0.02 to +0.11 LSB at tt and keeps it above -0.24 LSB at ss_hot.
- The ladder draws more current than the string did: 0.28 mA on average over the codes at tt and 0.36 mA at the worst code, and 0.34 mA and 0.43 mA at ff_cold (schematic, all 128 codes by operating point). A larger R would settle too slowly.

The full-scale step into 3.2 pF settles to 1 % in 69 ns at tt and 80 ns at ss_hot (schematic, vref_dac bench).
