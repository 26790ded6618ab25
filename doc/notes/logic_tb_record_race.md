# Race between two records of the logic testbench

## What failed

After the relock control's detector gained a register, two checks of the logic testbench failed by exactly one cycle: the codes reached the pins 1 cycle after the rate change request instead of 2, and engage rose 25 cycles after it instead of 26. A trace of the sequencer showed the commit and the pins at the same cycles as before.

## Cause

The state log, which counts cycles, and the pin record, which stamps the cycle of each event, both ran 1 ps after the rising edge. Icarus is free to run either first, and the order changed when the design changed. When the pin record ran first, it stamped every event one cycle early.

## Fix

The pin record now runs 2 ps after the rising edge, after the cycle count has moved, which is the order the expected figures were written for.
