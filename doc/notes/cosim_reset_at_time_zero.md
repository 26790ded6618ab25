# d_cosim reset at time zero

## What failed

In the d_cosim fixture every output bridge of the relock control sits at 0 V until the first rising reference edge, preset included, although the reset is low from time zero. With the reset released before that first edge, vr_sel showed 0 V through the whole preset, where the RTL resets it to 1.

## Cause

The reset is low from the start of the run, so Icarus sees no falling edge on rst_n and the asynchronous reset is not applied at time zero. The flip-flops stay X until the first rising edge that still finds the reset low. An X output does not reach the dac_bridge as out_undef, so the unknown vr_sel showed 0 V and looked valid.

## Fix

The reset must stay low over at least one rising reference edge. controller_text refuses a request time that is not later than its own reset release, and the note on co-simulation in the relock control's description states the rule. Unknown outputs are caught in the Icarus testbench, which fails on any X or Z after reset.

## Second failure: pfd_rst unknown through the preset

In the loop deck pfd_rst stayed at 0 V for the first 43 ns, although preset rose at the first
reference edge (schematic, tt, fitted settling run). pfd_rst is the one output clocked on the falling
edge, and ref_out, which clocks the controller, stays high until the delay cell's bias has started,
so the first falling edge came only at 43 ns. Until then the detector was not held in reset. It took
a rising fb edge with no reference edge after it, and DN stayed on for 32 ns with both pumps sinking
against the preset switches.

The snippet now drives rst_n high for 200 ps at the start of the run and then low until the release.
Icarus sees that falling edge and resets every flip-flop at once, so pfd_rst is high from 0.3 ns.
