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

## Result

CPU time of the ring bench, summed over its 19 ngspice processes, with five other workers sharing the eight cores (runs build/runs/CORNER/ring_*):

| Corner | CPU minutes | Wall minutes |
|---|---|---|
| tt | 3.69 | 2.0 |
| ss_hot | 3.51 | 2.0 |
| ff_cold | 5.09 | 2.7 |
| ss_cold | 4.71 | 2.6 |
| ff_hot_low | 3.92 | 2.1 |

The CPU time of one ngspice process rises with the load on the machine. An ff_cold run just before this one, with wider bounds on the curve points, took 4.29 CPU minutes at a load average of 4.9, and this one 5.09 at 6.6.
