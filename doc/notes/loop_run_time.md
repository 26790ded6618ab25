# Whole loop on transistors is too slow for a corner in CI

The whole loop deck has about 18,600 circuit equations. With KLU at tt it took 170 s of CPU for the
first 12 ns (1,530 time points of 8 ps, three iterations each, 135 s of it loading the devices), so
64 reference cycles after the preset would take over two hours a corner. At that time the level
shifters (46 of 14 devices) and the string DAC (736 devices) were a third of the devices, and both
were cut (8-device level shifter, R-2R DAC).

The loop bench therefore uses the two runs that the specification allows in its place:

- the settling run, with every block on transistors except the ring and the dividers, which are one
  oscillator fitted to the ring bench at the corner (band in use, five control voltages), running the
  90 degree relock and the handover for 80 reference cycles after a 24-cycle preset;
- the short run, with every block on transistors, released after a 20-cycle preset into the state
  that the relock control holds in lock (gear open, state feedback and relock pump off) for ten
  reference cycles, which must show 20 ring cycles in every fb period and, in every cycle with more
  than 20 ps of error, the filter charge C1 V_C1 + C2 V_C2 moving the way that shrinks it.

The short run does not place the reference against fb first, because that probe run cost as much as
the run itself. Its first error is what the dividers leave at the release, so it starts near lock
in frequency but not in phase.

The bench prints the CPU minutes of each run.

## Sign-off run time

The first sign-off run with these two runs did not finish the tt corner within its 115 minutes. The
corner header carries reltol=1e-4 from the project's [spice] options, while the hand runs had used
ngspice's default of 1e-3, and the block benches, the settling run and the short run ran one after
another. The loop decks now set reltol=1e-3 themselves, the block benches run four at a time, and the
settling and short runs run side by side. The hand runs use the same corner header as sign-off.
