# Ring bench run time

## What failed

The first ring bench took over two minutes of CPU for each band and control point, so the 32 end points and the tuning curves of one corner needed more than an hour. A later version took 15 to 22 CPU minutes a corner, against the 6 minutes that the ring bench may take.

## Cause

- Every time point of the loaded ring costs about 10 ms at tt and about 16 ms at ff_cold, where a step needs 6.4 Newton iterations instead of 4.4 (`rusage` of band 8 at 0.5 V, hand runs). Device evaluation is three quarters of it. The bench carries 16 lane buffers with their loads, four cml_div2, the bias block and the ring with its 32 bank switches.
- Each point ran 23 cycles, and the time step and stop time came from bounds wide enough for every corner.
- Starting each point took the `.ic` route or a current pulse, and without either the ring leaves its operating point only after up to 2 ns.

## Fix

- Each point starts from its own operating point, tipped over by 0.5 ns of seeded load noise (see the note on ring start-up), so the first full swing comes within about 1 ns.
- A point runs one cycle to settle and three averaged cycles. The first and the last of those three must agree within 0.5 %, which catches a ring that has not started properly while allowing for the HBTs' warm-up.
- The bands run in two chains side by side (0 to 7 upwards, 15 to 8 downwards), one ngspice process a band. Each band's time step and stop time come from the band before it, and only the first band of a chain uses the bounds of frequency_bounds(). A band whose run turns out too short or too coarse is run once more with those bounds.
- The whole tuning curve runs only in the band nearest 2.5 GHz at 1.25 V, and the middle point in bands 0 and 15. The start-up run stops at 12 ns.
- At most two ngspice processes run at once, each with one thread.

## Control steps

The control steps (see the note on the ring's control bandwidth) added three long runs, which first took the bench to 6.4 CPU minutes at ff_cold. Three changes brought it back.

- Each deck saves only the vectors it writes (`.save`). A band's run took 8.3 instead of 11.1 CPU seconds at tt, with the same figures to every digit (hand runs build/runs/tt/scratch_save and scratch_nosave, side by side).
- The first band of each chain runs its control steps in place of its point run, and their plateaus give that band's ends and middle, so the run of middle points is gone. The end bands step up by halves and come down in one step, and only the lock band steps both halves both ways.
- The bounds of frequency_bounds() are 0.8 and 1.28 times the typical corner's frequency, which still covers every corner's band ends by at least 3 %.

## Result

CPU time of the ring bench, summed over its 20 ngspice processes, with other workers sharing the eight cores (runs build/runs/CORNER/ring_*, load average 3 to 6):

| Corner | CPU minutes |
|---|---|
| tt | 3.56 |
| ss_hot | 3.00 |
| ff_cold | 4.81 |
| ss_cold | 4.79 |
| ff_hot_low | 3.78 |

The CPU time of one ngspice process rises with the load on the machine. The point runs at ff_cold took 8 to 10 CPU seconds each in one run of the bench and 13 to 16 seconds in another an hour later, and the same netlist took 4.53 and 4.81 minutes at ff_cold in two runs.
