# False unknown in the relock testbench

## What failed

The relock testbench reported one unknown output at 640 ns, while every bit it printed for that check was 0 or 1. A check of each output vector on its own at the same instant found no unknown (Icarus 13).

## Cause

The check applied `$isunknown` to a concatenation of the outputs written inside the call, in an automatic task run from an `always` block. Icarus returned true once for that expression. We did not find the cause inside the simulator.

## Fix

The task now assigns the outputs to a local vector first and applies `$isunknown` to it, as the per-cycle comparison already did. The run has shown no false unknown since. The check is still a real one: a mutated reset value of X fails it.
