# ref_delay osc_out stuck low

## What failed

In the first ref_delay bench the ring oscillated (launch toggled with a period near 3 ns) but osc_out stayed low with osc_en = 1 (tt).

## Cause

The osc_out gate was a NAND of the ring node and osc_enb instead of osc_en, so it was forced high, and osc_out low, exactly when the ring ran.

## Fix

The gate takes osc_en. osc_out is now the ring node gated by osc_en and stays low in normal operation.
