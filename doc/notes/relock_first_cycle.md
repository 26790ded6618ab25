# Relock pump slow to start

## What failed

When relock rises 3 ns before a reference edge, the relock pump delivers almost nothing in the next three cycles. With a 500 ps error in each cycle, the charge into vc1 was under 5 % of the steady value in all three (schematic, charge bench pump2_charge_first_relock at tt).

## Cause

The boost decode turns each relock source and sink off by switching its gate to the rail. When relock rises the gates are connected back to the reference diodes, which carry 50 uA, while the gates of the 2 mA devices add up to a few picofarads. They take tens of nanoseconds to charge.

## Status

Open. Unless relock rises well before the first relock cycle, the deadbeat loses its first cycles. Keeping the sources on at all times would cost 5 mW in lock. A fast gate driver for the source and sink gates, or raising relock some cycles before the first relock cycle, would fix it.
