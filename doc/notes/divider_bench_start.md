# Divider bench stopping at the crossings

The divider bench runs the chain with tap buffer 0, its four lane buffers and the bias block on transistors. Every run starts from zero with a 1 ns supply ramp and steps M from 8 to 12 at one input frequency.

## What failed

- The design review found that the landed bench stopped at ss_cold (5 GHz, M = 8) and at ff_hot_low (2 GHz, M = 8) with "Timestep too small" in cmos_to_cml's cascode Xc_n, after "The temperature limiting function received NaN".
- We reproduced the first case with the landed bench (build/runs/ss_cold/divider_5ghz_m8, schematic). The operating point failed through gmin stepping, source stepping and the transient operating point, and the fallback start from the supply ramp stopped at 4 ps.
- With the start mended and the bench on the bias block, the 2 GHz run at ff_hot_low still stopped in the middle of the run, again naming Xc_n: at 30, 44 and 81 ns with trap at 40, 41 and 50 steps a cycle, before the cascode bleeds. With the bleeds it stopped at 70, 66, 66 and 187 ns at 36, 38, 40 and 42 steps a cycle and ran through at 43.

## Cause

Three separate things met here.

- **The start.** The fallback start held the ring phase at 2.375 V while avdd rose from zero, so the tap pair's base-collector junctions were forward-biased by 2 V in the first steps. With cmos_to_cml taken out of the deck the run stopped at the same 4 ps, naming cml_to_cmos's follower instead. With the ring phase riding on avdd the same deck ran through with no NaN message. The operating point itself is fragile: with the bias block in the deck it converged at four of the five corners, and which corner failed changed with small changes to the cells.
- **The cascode at power-up.** It did not run away, but its base divider lagged the supply and the cascode saw over 2 V from collector to emitter (see the note on the cmos_to_cml pair above BVceo).
- **ngspice and the models.** The self-heating limiter of the HBT model zeroes the first NaN of a process and passes every later one, so the second NaN stops the run. The device ngspice names is the first self-heating HBT in its list, the last one in the deck, which is Xc_n. Turning off Xc_n's self-heating (selft=0, a diagnostic only) moved the name to Xc_p at the same instant, and turning it off in all four HBTs of cmos_to_cml moved it to cml_to_cmos's follower, still at the same instant. With self-heating off in every block the run still stopped, without the message. At ff_hot_low the stops fell at the same phase of an edge of cell 1, but changing any one model parameter by 0.3 % in any block moved them away, so we could not tie them to one device.

## Fix

- The ring phase sources sit in series with avdd, and the program bits start from zero, so every source ramps with its supply. The bench never asks for an operating point.
- cmos_to_cml has a compensated cascode base divider and a bleed on each cascode.
- The bench integrates with gear instead of trap. At ff_hot_low, 2 GHz, gear ran through at 38 and 40 steps a cycle, where trap had stopped at 36 to 42, and still stopped at 32, 35 and 36. Counts were the same as with trap, delays within 5 ps and the modulus slack within 2 ps (build/runs/ff_hot_low, trap at 40 and 43 steps a cycle against gear at 40).
- The stops that remained came in the 2 GHz runs, at tt with a 15.6 ps step and at ff_hot_low with 15.6 and 13.9 ps, and never at 3 GHz or above, so the step is a thirty-second of the input period but at most 12.5 ps.
- A run that stops anyway is run again with its step shortened to 0.9 and then 0.8 of the first. The bench prints the number of reruns, and their CPU time counts with the rest.

## Result

In the final runs no run stopped at any of the five corners, and none needed a rerun (see the divider chain results note). The stops themselves are not removed, so a run that stops at all three steps still fails the bench.
