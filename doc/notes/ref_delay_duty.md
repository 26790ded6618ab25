# Starved reference delay ate the reference pulse

## What failed

The first ref_delay starved only the rising edge of one stage with a 144 fF ramp. Its falling edge was fast, so ref_out stayed high for only the reference high time minus the delay, about 1.5 ns at 2.5 ns of delay, and nothing at 4 ns. The RC sample chain could not pass the short pulse and sample never fired (tt).

Starving both edges of that single stage fixed the duty, but at 4 ns of delay the ramp needs about 8 ns to reach the other rail. With a 4 ns half period the next edge then starts from mid-rail and the delay depends on the previous cycle.

## Cause

A single ramp that sets the whole delay must swing rail to rail within a half period, which fails near the top of the 1.0 to 4.0 ns range.

## Fix

The delay is split into three starved inverters in series, each with its own 32 fF ramp and restoring inverter, and both edges of every stage are starved (nmos and pmos copies of istarve). Each ramp then completes its swing in about 3 ns at 4 ns of total delay, and ref_out keeps the reference duty. The oscillator period is twice the delay, since both edges travel the starved chain.
