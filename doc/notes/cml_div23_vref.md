# cml_div23 reference level at ss_cold

Both gates of cell 1 are single-ended wired-OR data stages that compare their inputs with vref, so vref must sit halfway between the high and low data levels at every corner.

## What failed

The design review found that cell 1 never swallowed at ss_cold (M = 8 to 11 counted 16, 16, 20, 20). With the divider bench fed from the bias block (schematic, build/runs/ss_cold/divider_2ghz, 2 GHz, before the fix) it did worse: the output of cell 1 stayed between +0.16 and +0.25 V differential, mod_in stayed high and fb never toggled, so all five moduli failed.

## Cause

vref came from a 1 um wide sink copied from the 4 um reference, carrying a quarter of its current through eight load units. The ratio of a 1 um to a 4 um hv nmos is not a quarter at the ss corner. The operating point of the chain at ss_cold (schematic) put vref at avdd - 194 mV, with the data levels at avdd and avdd - 218 mV, so vref sat 24 mV above the low level instead of halfway.

## Fix

The replica is now one unit of the reference (4/1 um, 50 uA) into two load units in series. The latch tails are four of the same unit through one load unit, so vref sits at half the swing by ratio alone, at every corner. The node between the two load units carries a 1 fF wire estimate like every other net.

## Result

At the same operating point vref sits at avdd - 121 mV, 0.56 of the 218 mV swing (schematic). The divider bench counts 2M at every M, frequency and corner (see the divider chain results note).
