# Loss-of-lock test missed a short window

## What failed

We ran the relock testbench against mutated copies of the RTL. A lock detector that kept seven wide samples instead of eight still passed every check.

## Cause

The loss-of-lock scenario had three wide cycles spread over nine cycles, which must keep lock, and three wide cycles within four cycles, which lose lock with either window. No pattern had its first and last wide cycle exactly eight cycles apart.

## Fix

The scenario now puts wide on cycles 20, 24 and 27. Lock must be lost at the edge after cycle 27, which a seven-cycle window misses. The same mutation now fails six checks. The mutations of the lock count, the threshold, the gear step, the rounding, the request edge, the DAC rule after a loss and the wide sampling edge all fail as well.
