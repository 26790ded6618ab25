# Summer output held during the sample pulse instead of after it

## What failed

The first summer bench measured the hold instant, from ref_out rising to the avdd-level track signal falling, at 0.98 ns (tt), where about 2.5 ns was intended. The delay against summer input still looked right, because the bench inputs were static.

## Cause

The track inverters took the level shifter node that is low while sample is high. The output switch therefore tracked for most of the cycle and held only during the sample pulse, so istarve would have followed the filter through each pump pulse.

## Fix

The track inverters take the other level shifter node, so track is high during the sample pulse and istarve is held from its falling edge. The summer bench prints the hold instant (hold_delay_s), and the model takes sample_delay_s from it.
