# Pump bench CPU time

## What failed

The pump bench must stay within 5 CPU minutes per corner, summed over its ngspice processes. With
the full coverage (the relock pump at 0.5, 1.25 and 2.0 V, codes 31 and 63, both signs, eight ramp
steps, the dead zone) it took 6.0 to 9.3 minutes over the five corners and crossings on this machine,
and 4.3 to 5.3 minutes in earlier runs with less load (schematic, pump bench, figure cpu_minutes).

## Cause

Each reference cycle costs 4 to 8 CPU seconds, whatever the mode, and the coverage needs about 55
cycles. The hv gates and the large relock devices keep the time step under 20 ps for about 2 ns of
every cycle, so a larger maximum step changed nothing (70.6 s against 70.4 s for the same relock run
at 50 ps and 200 ps, runs ms50_1p25 and ms200_1p25 at tt).

The figure also moves with the load of the machine. The DC run, whose work is the same in every
version, took 6.6 s in one ff_cold run and 11.4 s in another less than an hour later, with a load
average near 5 on eight cores (runs pump2_dc). If the transient runs slow down alike, the same
design can move by half between two runs.

## Fix

- Ramp step 0 is taken from the relock run at 1.25 V, so the ramp run has 14 cycles after its
  warm-up instead of 16.
- The code 63 runs have no warm-up cycle, because they have no cycle without error. A first cycle
  straight from the operating point differed from the next one by 0.007 fC in lock and 0.07 fC for
  the narrow pump in relock (runs warm_0_1p25 and warm_1_2p00 at ff_cold), so runs that measure a
  zero-error charge keep theirs. The lock run keeps its warm-up for another reason: the wide latch
  comes out of the operating point set, and the first cycle read wide high at zero error.
- The force_up cycle and the cold relock cycle were dropped.
- The node shunts (rshunt) that an earlier version needed for its operating point were removed,
  which took the relock run at 1.25 V from 64.9 s to 57.1 s with the same charges to 0.5 fC (runs
  rsh_1 and rsh_0 at tt).

## Status

The bench prints the CPU of each run (cpu_pump2_*_s). The results table in the note on the pump
bench gives cpu_minutes at each corner as measured, which under the load of the day is above
5 minutes.
