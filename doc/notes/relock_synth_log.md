# Failed relock synthesis taken as built

## What failed

We planted a combinational loop in a copy of faiplace_relock. The first `make build` stopped at the relock control's synthesis, with `check -assert` failing. A second `make build` skipped that synthesis and went on to the next target.

## Cause

yosys wrote its log straight to build/rtl/synth.log, the target of the rule. A failed run left the log in place with a new time, so make took the target as up to date. The logic's own synthesis caught the same loop here, because it reads the relock control too, but a fault that only the relock control's synthesis sees would have passed the second run.

## Fix

The relock control's synthesis writes its log to synth.log.part and moves it in place only when yosys succeeds, as the logic's synthesis already did. Both synthesis steps now also fail on a latch and on a flip-flop without an asynchronous reset.
