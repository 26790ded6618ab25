# Figure definitions against the rows' wording

We read every figure that a sign-off row judges against the row's description, next to the code that now computes it in measure/. Two figures are defined differently from the words of their rows. Neither hides a miss at the runs we have, and neither was changed, because the benches must keep computing what they compute.

## Slope mismatch of the summer

The k1_symmetry and k2_symmetry rows describe the difference of the slopes below and above zero as a share of their mean. `relock.mismatch` gives the larger slope over the smaller, less one, which is the difference as a share of the smaller slope. That is the stricter of the two. Near the 0.10 limit it reads about 5 % higher than the row's definition.

| Run (relock_summer, schematic) | Slopes below and above (ns/V) | Larger over smaller, less one | Difference over mean |
|---|---|---|---|
| ss_cold, k1 | 1.975, 2.167 | 0.0975 | 0.0930 |
| tt, k1 | 1.604, 1.672 | 0.0425 | 0.0416 |

At ss_cold the printed figure sits 0.25 % under the 0.10 limit, where the row's own wording would leave 0.7 %.

## Ring start

The ring_start row gives the time to a full swing. `ring.start_time` returns the first rising edge from which every cycle swings more than half the swing of band 0 at 0.5 V and keeps doing so to the end of the run, with at least three such cycles. A cycle at half the swing counts as started, so the figure is earlier than a full swing by the time the swing takes to grow from half to full, which the bench does not print. The figure is 3.56 to 3.84 ns at tt and the crossings (ring bench, ring_startup, schematic) against 10 ns.
