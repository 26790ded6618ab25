# Relock limit cycle at tt

## What fails

The 90 degree relock of the settling run does not settle at tt. The divided phase rings with a
period of five to seven reference cycles and about 1 ns, vc1 swings between 0.36 and 2.19 V, relock
stays high and lock is never declared (schematic, loop bench settling run at tt, hand runs). The
model follows the transistors for the first four cycles, with the delay at its 3.01 ns limit for
three of them, and then settles in six.

| Run | Residual (ps) | Agreement (%) |
|---|---|---|
| CI sign-off run of the previous commit | 900 | |
| Pump as its behavioural stand-in | 723 | 53 |
| Delay path with a hold reset and an overflow from sn, 4 fF hold | 934 | 90 |
| The same with a 16 fF hold | 822 | 89 |

The last two are versions of state_feedback that cut the delay path's memory after a cycle at a
limit from 18 to 36 % of the step to 7 to 15 % (relock bench saturation deck), but moved the k1
slope mismatch to 17.6 % at ff_hot_low, so they were not kept.

## Cause

The pump is not the cause, because its ideal stand-in rings too. In every cycle where ref_out leads
fb, the detector's UP pulse lasts 1.4 to 1.8 ns, and vc1 is still ramping at about 0.5 V/ns until
0.6 to 1.0 ns before the hold instant, 2.4 ns after ref_out. The hold then takes a value that lags
vc1 by most of that cycle's move. The model samples vc1 exactly at the instant, so it does not see
this lag, and on an actuator that sits at its limit the lag turns into a limit cycle.

## What is left to try

- A later hold instant, so that the UP pulse and the filter's settling end well before the sample.
  The sample pulse in ref_delay sets it.
- The summer's tracking lag in the model's plant, so that the codes are designed for it.
