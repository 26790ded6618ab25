# Ramp table check failed on sign extension

## What failed

The typed-in ramp table of the relock testbench failed at every step, for example k1 "got 35, expected fffffff5", although the controller gave the right codes.

## Cause

The expected value was cast from int to six bits and passed to a 32-bit argument. The cast keeps the sign, so the expected value was sign-extended, while the controller's code arrived zero-extended.

## Fix

Both sides are now padded with zeros to 32 bits before the comparison.
