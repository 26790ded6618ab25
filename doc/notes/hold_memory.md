# Held istarve carried part of the previous cycle

## What failed

The memory bench steps V_C1 - V_R from -0.3 V to +0.3 V (and back, in a second pair) 1 ns before a reference edge, after one hold and before the next track, with k1 at code 14. With no memory the delay reaches its final value in the first cycle that uses the new sample. With the summer gain fixed (summer_gain_shortfall), the first cycle still lacked 22.6% of the step going up and 10.8% going down (tt, schematic, run relock2_memory).

## Cause

Three things settled too slowly, each a few percent to a few tens of percent.

- The reference falling edge propagates through the starved stages while the hold opens. Its kicks on the istarve pin reached the hold and summing nodes through the output device, and the share that was captured depends on the delay, so it changes with the previous sample.
- The summing node shares charge with the hold node when the track starts and then recovers through the summing diode. With 1 um long diode and mirror devices it was still about 15 mV short at the hold edge after a 0.6 V step.
- The istarve and pmirror nodes in ref_delay carry the gates of 1 um long mirrors, some 0.4 pF for the diode's transconductance at 15 to 20 uA. They took about 1.6 ns to settle after each hold, which is a large part of the time left before the next edge.

## Fix

- A cascode (8 um thick-oxide pmos) sits between the output device and the istarve pin. Its gate has its own bias (vcas) with a 100 fF MIM, apart from vb, which is the summer's input reference.
- The summing diode, the return mirror and the output device are 0.5 um long.
- The ref_delay mirrors are 0.5 um long, and the starving devices were widened by 1.25 to keep the delay near 2.4 ns at I0. This costs 1/f noise in the reference delay, which the jitter estimate must include.

## Result

Share of the step missing in the first cycle after it (schematic, run_relock.py memory bench, runs relock2_memory).

| corner | step up | step down |
|---|---|---|
| tt | 10.9% | 2.9% |
| ss_hot | 12.6% | 5.4% |
| ff_cold | 11.3% | 2.5% |

The second cycle is within 1% of the third at tt. The delay of the edge before the sample moves by about 0.5% of the step or less, so the step does not leak through the hold. The remaining carry is largest when the step lowers istarve, where the diode in ref_delay is slowest. It acts as a pole near z = 0.1 in the sampled loop and should be added to the model.

## Reciprocal cell

With the reciprocal cell (relock_delay_limits) the held device is an nmos copy of the summer current,
and at first the hold carried 26 % of a step into the next cycle, and the delay still moved by 0.6 ns
between the third and fourth cycles after engage (schematic, tt, hand runs of one pair).

- The copy's diode carried the same current as the held device and sat on the limit's current source,
  so the source's degeneration slowed sn, and the hold node shared its charge with sn at each track.
  The copy's diode now carries twice the held current on a source of twice the size, with a low
  Vdsat, and the hold MIM is 16 fF.
- When the summer asked for more than the limit, sn crept up over several cycles. A thin-oxide
  overflow diode on the copy side now takes the excess.
- The pmos side copy in ref_delay is 2.5 times istarve and pmirror's diode is the size of one starving
  device, so pmirror settles faster after each hold.

The memory bench now engages at 0.5 ns, starts the hold at 0.9 V and steps V_C1 - V_R by 0.6 V at
24 ns. Share of the step missing in the first cycle after it (schematic, relock bench, final runs
relock_memory):

| Corner | Step up | Step down |
|---|---|---|
| tt | 9.0 % | 3.7 % |
| ss_hot | 11.9 % | 9.1 % |
| ff_cold | 10.9 % | 3.3 % |
| ss_cold | 6.3 % | 1.5 % |
| ff_hot_low | 13.8 % | 9.5 % |

This is close to the first cut's 10.9 % (tt), 12.6 % (ss_hot) and
11.3 % (ff_cold). The remaining carry acts as a pole near z = 0.1 in the sampled loop and should be
added to the model.
