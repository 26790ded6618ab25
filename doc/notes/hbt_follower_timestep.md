# Time step collapse with pulse sources

## What failed

Two runs stopped with "Timestep too small" and a step near 1e-23 s. A cml_div2 check at 1.5 GHz input stopped at 0.38 ns, naming the input emitter follower, with the maximum step at a sixtieth of the input period (11 ps). The divider chain bench at 3.0 GHz, M = 10, stopped at 32.7 ns inside the transient, naming the tap_buffer pair, with the step at a fiftieth of the period (6.7 ps). Other frequencies and moduli ran with the same decks.

## Cause

Both decks drove the input from `pulse` sources whose period is not a round number of steps (1/1.5 GHz and 1/3 GHz). ngspice places a breakpoint at every corner of the pulse, and the rounding of those breakpoints against the accepted time points leaves an interval too short to step over. The npn devices named in the message are only where the Newton iteration gave up.

## Fix

- The block checks cap the step at 5 ps, which ran cml_div2 from 1.5 to 7.5 GHz at tt, ss_hot and ff_cold.
- The chain bench drives the ring phase from `sin` sources (0.4 V single-ended, through 50 Ohm into tap_buffer), which have no breakpoints. A ring phase is close to a sine at these frequencies anyway.

## Later

The chain bench's sine sources now sit in series with avdd, so the ring phase ramps with the supply, and the step is capped at a thirty-second of the input period and 12.5 ps, with gear integration (see the notes on the divider bench start and run time).
