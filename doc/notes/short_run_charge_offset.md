# Short run released into a relock

## What failed

In the short run at tt the lag of fb behind ref_out went from +584 ps to -325 ps over the ten
cycles, and every fb period held 20 ring cycles, but the change of the filter charge
C1 V_C1 + C2 V_C2 across each detector window was negative in all eleven judged cycles (-1 fC in the
first, then -26 to -47 fC), whatever the sign of the error (schematic, hand run of run_loop.py at tt).
At ss_hot it was +17 to +33 fC in every window, again whatever the sign.

## Cause

The short run requested a relock with zero codes at the release, so the relock control stayed in
RELOCK for the whole run: the gear was closed, relock was high, and the state feedback sampled vc1
and vctrl in every cycle. With relock high the relock pump's vc1 switches close on every detector
pulse even with a zero code, and the state feedback's sample falls near the end of the window. The
two were not separated.

## Fix

The short run now drives the block's controls with the levels that the relock control holds in
MONITOR once it leaves the preset: engage, relock and retake low, codes zero, and the gear open
(it follows preset). preset and pfd_rst still come from the relock control in d_cosim. In the
repeated run at tt (hand run of the short run alone, with the block figures of the tt loop bench
run) the judged charge was -3 to -28 fC in all eleven judged cycles, each with fb leading by 64 to
706 ps, every fb period held 20 ring cycles, and the power was 47.0 mW.
