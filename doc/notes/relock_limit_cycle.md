# Relock limit cycle at tt

## What fails

The 90 degree relock of the settling run does not settle at tt. The divided phase rings with a
period of five to seven reference cycles and about 1 ns, vc1 swings between 0.36 and 2.19 V, relock
stays high and lock is never declared (schematic, loop bench settling run at tt, hand runs). The
model follows the transistors for the first four cycles, with the delay at its 3.01 ns limit for
three of them, and then settles in six.

| Run | Corner | Pole radius | k1, k2, boost | Settle (cycles) | Residual (ps) | Agreement (%) |
|---|---|---|---|---|---|---|
| CI sign-off run of the previous commit | tt | 0 | | | 900 | |
| Pump as its behavioural stand-in | tt | 0 | | | 723 | 53 |
| Delay path with a hold reset and an overflow from sn, 4 fF hold | tt | 0 | | | 934 | 90 |
| The same with a 16 fF hold | tt | 0 | | | 822 | 89 |
| CI sign-off run, state feedback as committed | tt | 0 | 18, 13, 24 | not settled | 1556 | 103 |
| Same run | ss_hot | 0 | 18, 14, 33 | not settled | 1549 | 114 |
| Same run | ff_cold | 0 | 16, 12, 21 | not settled | 1286 | 92 |
| poles_r025 | tt | 0.25 | 28, 18, 13 | not settled | 733 | 35 |
| poles_r030 | tt | 0.3 | 30, 15, 12 | not settled | 628 | 31.6 |
| poles_r040, k1 and k2 held at the end of their range | tt | 0.4 | 31, 31, 10 | not settled | 454 | 27.2 |

The two delay path rows are versions of state_feedback that cut the delay path's memory after a cycle at a
limit from 18 to 36 % of the step to 7 to 15 % (relock bench saturation deck), but moved the k1
slope mismatch to 17.6 % at ff_hot_low, so they were not kept.

The poles_ rows are hand runs of the loop bench's settling run on the block figures of the CI
sign-off run (`--skip-short --blocks`, 32 cycles after the step, folders under build/runs/tt),
described under Poles off the origin below. The CI runs had 40 cycles. Each hand run took 4.9 to
5.4 CPU minutes.

## Cause

The pump is not the cause, because its ideal stand-in rings too. In every cycle where ref_out leads
fb, the detector's UP pulse lasts 1.4 to 1.8 ns, and vc1 is still ramping at about 0.5 V/ns until
0.6 to 1.0 ns before the hold instant, 2.4 ns after ref_out. The hold then takes a value that lags
vc1 by most of that cycle's move. The model samples vc1 exactly at the instant, so it does not see
this lag, and on an actuator that sits at its limit the lag turns into a limit cycle.

The waveforms of run poles_r025 (schematic) show where the lag comes from. The pump charge reaches the filter
well after the detector decides. With fb 0.79 ns ahead of ref_out, vc1 starts to fall 1.6 ns after
the fb edge and falls for 1.1 ns, against a window of 0.79 ns in which DN alone is asserted. With
ref_out 0.6 ns ahead of fb, vc1 rises from 1.55 ns to 2.45 ns after ref_out. vctrl moves about
1.0 ns after the detector edge. The relock charge of a cycle therefore lands around the hold
instant (2.41 ns after ref_out at tt), whatever the sign of the error, and for a DN pulse as much
as for an UP pulse. The level shifters account for about 0.35 ns of this at tt, and the rest is
the relock pump's gating and switch drivers. In the same run the DAC output that serves as V_R
moves by about 30 mV with the sign of the pulses (1.16 V after DN, 1.19 V after UP).

The model now takes an optional latency for each pump (pump_latency_s of the simulator, off by
default, since no bench measures it yet). With the relock charge 2.0 ns late and the narrow
charge 0.4 ns late, the model rings with the transistors' period of six to seven cycles on the
codes of the CI run at tt, at a residual of 2180 ps against the transistors' 1527 ps over the
same 32 cycles, and the rms difference of the two responses falls from 895 to 375 ps (model, steps
and codes of the CI run at tt). For the codes of the later runs the same latency gives a ring that
has died out by cycle 24 (model residual 8 to 23 ps against 454 to 733 ps). The latency therefore
explains the deadbeat codes' limit cycle, but not all of what remains at a radius of 0.25 to 0.4.

How late the relock charge may land was swept in the model on the block figures and codes of the
CI sign-off run, with the narrow charge 0.4 ns late and a 2 ns step of each sign (model, 40 cycles,
settling cycles for the late and the early reference, "never" for a run that does not settle):

| Relock latency (ns) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.0 | 26 / 19 | 29 / 28 | 19 / 28 |
| 0.4 | 27 / 25 | 29 / 28 | 30 / 28 |
| 0.8 | 30 / 29 | never / 31 | 29 / 30 |
| 1.2 | never / 31 | never / 29 | never / 32 |
| 1.6 | never / 30 | never / never | never / never |
| 2.0 | never / never | never / never | never / never |

The ring dies out below about 0.5 ns at ss_hot and 0.8 ns at tt and ff_cold. What is left then is
the slow tail that the relock pump's dead zone leaves to the narrow pump.

## Poles off the origin

The relock design (model/loop.py, design_relock) takes a target pole set. For this attempt it
placed one pole at the origin and a double pole at z = 0.25. The third pole is the filter's own,
R1a against C1 and C2 in series, which sits at z = 0.006 in the plant. Moving it needs k2 far past
its code range (code 82 for three poles at 0.2 at tt), so it stays where it is. Ackermann's formula
still gives the whole feedback row, and the PFD's unit phase gain still fixes the relock pump
current. best_codes now picks, within one LSB of the nearest codes, the codes whose poles come
closest to the target, which for the deadbeat set is the least radius as before.

Moving the double pole out lowers the relock pump current and raises k1 (at tt, 1.61 mA and
2.04 ns/V at the origin, 0.89 mA and 3.17 ns/V at 0.25). k1 runs out of its code range at N = 20
above a radius of about 0.3.

We chose the radius with the model on the block figures of the CI sign-off run, with both signs of a
90 degree step at each corner. The settling count hardly depends on the radius, because every
corner ends with a tail inside the relock pump's dead zone that only the narrow pump removes. The
radius was therefore chosen on a second figure, the largest phase error in cycles 8 to 23 with the
hold taken 0.2 ns after ref_out, so that the hold misses most of an UP pulse's charge (the lag
described under Cause).

| Radius | k1, k2, boost at tt | Settle, tt / ss_hot / ff_cold (cycles) | Ringing with a late hold, worst corner (ps) |
|---|---|---|---|
| 0 | 18, 13, 24 | 29 / 34 / 39 | 1179 |
| 0.1 | 20, 14, 21 | 30 / 33 / 38 | 1027 |
| 0.2 | 24, 18, 16 | 31 / 29 / 39 | 731 |
| 0.25 | 28, 18, 13 | 24 / 29 / 35 | 525 |
| 0.3 | 30, 15, 12 | 22 / 30 / 35 | 505 |
| 0.35 | k1 out of range | | |

Model, 64 cycles, worse of the two step signs. 0.25 gives nearly the least ringing and leaves k1
three to five codes inside its range at all three corners, so it was the radius tried first. Its codes are
27, 16, 19 at ss_hot and 26, 20, 11 at ff_cold.

Other model figures at 0.25:

- The gear still opens at ramp step 1 at every corner, and the largest pole radius through the
  ramp is 0.891, 0.924 and 0.863 (tt, ss_hot, ff_cold) against 0.902, 0.924 and 0.908 for the
  deadbeat codes.
- On the nominal design point the 90 degree relock settles in 8 cycles (6 for the deadbeat set).
  A delay gain 30 % high now takes 10 cycles instead of 35, and a loop gain 20 % low moves the
  poles to 0.49 instead of 0.27 and settles in 10 cycles instead of 8 (`python3 -m model.sweeps
  dr7` and `dr1`).
- The N step from 20 to 22 takes 23, 22 and 23 cycles (tt, ss_hot, ff_cold) against 22, 21 and 21
  for the deadbeat codes, still held back by the dead zone.
- Over the lock voltage and N sweep the relock pump no longer runs out of its range (2 cases at tt
  and 7 at ss_hot for the deadbeat codes), but k1 does at N = 16, and at ss_hot also at N = 18, at
  the lower lock voltages (4 cases at tt, 5 at ss_hot, 3 at ff_cold, each held at code 31).

On transistors the limit cycle did not go away. At 0.25 it kept the same period of six to seven
cycles at half the amplitude, and two more radii, chosen because the amplitude fell with the relock
pump current, took it down further without removing it (table above). At 0.4 both k1 and k2 are
held at code 31, and the poles of those codes sit at 0.39. For that run only, the bench's codes
were taken with the clamp that calibration applies (design_point with clamp), which the committed
bench does not set. Lock was never declared in any of the three runs, so the handover was not
reached. Each radius that lowered the relock pump current lowered the ring, and the k1 code range
allows no lower current at N = 20. ss_hot and ff_cold were not run, because tt did not settle.

The design's default stays the deadbeat set (DESIGN_RADIUS = 0), as the plan has it. Poles off
the origin halved the ring on transistors but did not remove it, and they cost a cycle of the N
step and k1's range at N = 16 and 18. The target stays a parameter of design_relock for the next
attempt.

The short run is not affected. It starts in lock with k1, k2 and boost at zero, and the only
design code it uses, the narrow pump code, does not depend on the pole target.

## What is left to try

- The pump latency in the model's plant, from a pump bench figure (the time from the detector
  edge to the middle of the charge), so that the codes are designed for the instant at which the
  charge really lands.
- A later hold instant, so that the relock charge and the filter's settling end well before the
  sample. The sample pulse in ref_delay sets it.
- A shorter latency in the pump's gating and switch drivers.
- A wider k1 range (one more bit or a larger LSB), so that the relock pump current can fall further
  at N = 20. The three runs above suggest that the ring shrinks with that current.
- V_R held apart from the DAC output while the pumps switch, which moves by 30 mV in run
  poles_r025.
