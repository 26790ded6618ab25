# Relock testbench stalled on a lost request

## What failed

The first run of the relock testbench never finished, and vvp had to be stopped by hand. No closing line was printed.

## Cause

The level-request scenario dropped relock_req and the next scenario raised it again in the same time step. The controller detects the rising edge of the request at the reference edge, so it never saw the request low and never started the relock. The ramp-reset scenario then waited for the RAMP state forever.

## Fix

The testbench now lets one reference cycle pass between dropping and raising a request. A watchdog of 1000 reference cycles fails the run, prints the closing line and stops, so a stalled scenario shows as a failure.
