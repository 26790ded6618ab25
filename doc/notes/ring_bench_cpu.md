# Ring bench run time

## What failed

The first ring bench took over two minutes of CPU for each band and control point, so the 32 end points and the tuning curves of one corner would have needed more than an hour.

## Cause

Three things added up:

- The `.ic` start made every operating point fall back to source stepping (see the note on ring start-up).
- The time step and stop time were set from bounds wide enough for every band at every corner, so a fast band was simulated for many more cycles than needed and a slow band with a step meant for the fastest one.
- The full load (four tap buffers, sixteen lane buffers and lane loads, four divider inputs) makes each time point cost about 14 ms, five times the bare ring.

## Fix

- Current-pulse start instead of `.ic`.
- KLU as the linear solver.
- Bands run in order in two chains (bands 0 to 7 and 8 to 15, two ngspice processes), each band's step and stop time set from the band below it. Only the first band of a chain uses the wide bounds.
- Two start-up cycles are discarded and 20 are averaged, at 52 or more time steps a cycle.
- The lane load's sampler tails are rppd resistors rather than mirrored MOS sinks.

A full corner now takes 15 to 22 CPU minutes (16 at tt, 16 at ss_hot, 22 at ff_cold), or 8 to 12 minutes on two processes, which is still above the 10 CPU minutes we aimed for. The load chain is the cost, and we kept it whole.
