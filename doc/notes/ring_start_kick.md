# Ring start-up in the bench

## What failed

The first ring bench started the oscillator by forcing `.ic` on ph0 and ph4. With the tap, lane and divider loads in place, ngspice failed both gmin stepping methods on every point and only found an operating point by source stepping. That cost about 17 s a point, half of the run, and the log carried a NaN warning from the HBT self-heating limiter.

## Cause

The forced node pair sits against the latch pairs of the ring. The operating point it asks for is a latched state that the solver reaches only from a poor starting guess.

## Fix

We dropped the `.ic` and start the ring with a 300 uA, 60 ps current pulse into ph0. The operating point is now the balanced one, found by dynamic gmin stepping in a fraction of a second, and the ring reaches full swing within two cycles. The bench throws away three cycles before it averages.
