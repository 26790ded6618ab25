# d_cosim reset at time zero

## What failed

In the d_cosim fixture every output bridge of the relock control sits at 0 V until the first rising reference edge, preset included, although the reset is low from time zero. With the reset released before that first edge, vr_sel showed 0 V through the whole preset, where the RTL resets it to 1.

## Cause

The reset is low from the start of the run, so Icarus sees no falling edge on rst_n and the asynchronous reset is not applied at time zero. The flip-flops stay X until the first rising edge that still finds the reset low. An X output does not reach the dac_bridge as out_undef, so the unknown vr_sel showed 0 V and looked valid.

## Fix

The reset must stay low over at least one rising reference edge. controller_text refuses a request time that is not later than its own reset release, and the note on co-simulation in the relock control's description states the rule. Unknown outputs are caught in the Icarus testbench, which fails on any X or Z after reset.
