# Ring start-up

## What failed

The ring had only ever been started by a 300 uA, 60 ps current pulse into ph0, which the first ring bench used to leave its balanced operating point. Nothing showed that it starts on its own when the supplies come up.

An earlier bench forced ph0 and ph4 apart with `.ic`. That asked for a latched state which ngspice found only by source stepping, at about 17 s a point, with a NaN warning from the HBT self-heating limiter.

## Cause

A differential ring with identical halves has a balanced operating point, and a supply ramp on identical halves excites only the common mode. In a real ring, mismatch and device noise tip it over. A nominal netlist in ngspice has neither, since devices are silent in a transient.

## Fix

The ring bench now makes one start-up run at every corner, with no kick and no noise:

- every bench supply ramps from 0 to vdd in 5 ns, from zero initial conditions (uic);
- band 0 and vctrl = 0.5 V, where the latch pairs carry the most current and the nodes the most capacitance;
- the kit's statistical models with one mismatch sample, seed 1.

The start time is the first rising edge of ph0 - ph4 from which every cycle swings more than half the settled swing of the same point, up to the end of the 12 ns run.

The kit switches mismatch on by model section. cornerMOSlv.lib, cornerMOShv.lib, cornerHBT.lib, cornerRES.lib and cornerCAP.lib each have a `_mismatch` section beside every corner (for example `mos_ss_mismatch`, `hbt_wcs_mismatch`, `res_bcs_mismatch`), which loads the `*_mod_mismatch.lib` models. There every device subcircuit draws its own deviation with agauss or gauss, gated by the instance parameter mm_ok (1 by default in those files): w, l, delvto and factuo for the MOS devices, the emitter area for the HBTs (10 % at one sigma), and rsh, w and l for the resistors. The draw follows `.option seed`. The bench takes the corner's header, from signoff or from spicerun, appends `_mismatch` to those five sections and keeps seed 1. It stops if it does not find all five.

The points that measure frequency keep the nominal models, because one mismatch sample moves the bias block by several percent. Each starts from its own operating point with a seeded current of 0.64 uA rms between ph0 and ph4 for the first 0.5 ns, the thermal noise of a 400 Ohm load over the 10 GHz that 50 ps steps carry. Without it, the ring leaves the balanced point only through rounding, which took up to 2 ns at ss_hot. With it, the first cycle at 90 % of full swing begins within 0.1 to 1.0 ns at every corner (ring bench, runs ring_band00 to ring_band15).

## Result

Start-up run of the ring bench (schematic, one mismatch sample, runs build/runs/CORNER/ring_startup):

| Corner | Start |
|---|---|
| tt | 3.56 ns |
| ss_hot | 3.88 ns |
| ff_cold | 3.74 ns |
| ss_cold | 3.84 ns |
| ff_hot_low | 3.75 ns |

These are from the ring with its rebuilt control section (see the note on the ring's control bandwidth). The first cut started at 4.27 to 4.62 ns.

The ring starts as the supplies reach their final value, before the bias block has settled, because its tails are resistors (see the note on the CML swing at 125 C). With about 20 time steps a cycle the self-heating model returned NaN in a lane load's sampler at 24.5 ns (tt, the earlier ring with PTAT tails) and the run stopped. The start-up run therefore uses 50 steps a cycle and repeats once with half the step if ngspice stops.
