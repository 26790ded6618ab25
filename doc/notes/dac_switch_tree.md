# Slow preset from the DAC switch tree

## What failed

The first vref_dac selected its tap through a binary tree of seven transmission gates in series. Its output resistance at code 127 was 13.3 kOhm, and a step from code 0 to code 127 into 3.2 pF had not reached 1 % of its final value 190 ns later (schematic, tt). The preset of C1 must finish in about 10 reference cycles (80 ns).

## Cause

At the upper codes the nmos of every gate is nearly off, so the pmos alone carries the current, with about 1.6 kOhm per gate at 2.0 V. Seven of them in series outweigh the string itself.

## Fix

We replaced the tree with a two-level decode: one-hot column lines pick a tap in each group of eight and one-hot group lines connect one group to vr. Only two wider gates are in series now. The output resistance at code 127 is 3.9 kOhm, and the full-scale step settles to 1 % in 74 ns at tt.
