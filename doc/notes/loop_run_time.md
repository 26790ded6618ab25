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

## Preset and reference placing

The 24- and 20-cycle presets were the power-up of the deck from zero, and the short run could not
place the reference against fb without a probe run of the same cost. Both runs now start from the
preset operating point (see the note on the loop's initial conditions), and the reference comes from a
bench clock in d_cosim that takes its phase from the first fb edge after 8 ns and then runs free at
8 ns. The d_cosim shim runs one Icarus simulation in an ngspice process, so the bench clock is built
beside the relock control in one bench module (benches/cosim/loop_bench.sv). The relock or the short
run's release comes at 22 ns, 2.75 reference cycles after the start.

- The settling run places ref_out a quarter period ahead of fb, the 90 degree step, and runs 40
  reference cycles after the step with a largest time step of 50 ps (160 steps a reference cycle).
- The short run places fb 250 ps behind ref_out and moves the reference 500 ps later five cycles
  after the release, so fb leads for the rest of the run. Both signs of error are judged.

Hand runs at tt (schematic, run_loop.py with the block figures of the tt loop bench): the settling run
took 10.9 CPU minutes for 40 cycles and the short run 16.0 CPU minutes for ten cycles after its 22 ns
preset, against 40 and 45 minutes before.

A first short run stopped with "timestep too small" at 66.95 ns, 12 ps into an edge of the bench
clock, naming a lane buffer HBT. The same run with the reference step 1 ps longer ran to the end, so
the edge's breakpoints met a step that the solver could not take. The runs now set minbreak to
0.1 ps, so that breakpoints closer than that are merged. The failing case could not be run again with
it, because the ring and pump had changed by then, so it is not shown that this alone avoids the
failure.

## Time-step tolerance under d_cosim

An A device in a deck makes ngspice lower trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A'
devices"), and the relock control and the bench clock are A devices. In the settling run most time
points were then set by the truncation error, not by the 50 ps largest step, and a quarter of them
were rejected. The first 120 ns of the CI settling deck at tt (schematic, hand runs with ngspice's
rusage) gave:

| trtol | Accepted points | Rejected points | CPU (s) |
|---|---|---|---|
| 1 | 4,784 | 1,689 | 245 |
| 3 | 3,310 | 739 | 190 |
| 7 | 2,709 | 274 | 150 |

A largest step of 100 ps instead of 50 ps changed nothing at trtol 1, and vntol = 10 uV cut the
iterations by 2 %. The loop decks now set xtrtol=7, the tolerance that every block bench, whose decks
have no A device, runs at. The controller's outputs change once a reference cycle, so the tolerance
does not reach them. Against trtol 1, ref_out edges moved by 15 to 35 ps, in the preset too, so the
delay cell's slow ramp is where the tolerance shows. That is the accuracy at which the block benches
measure the delay curve that the codes and the model take.

The short run is held by its 8 ps largest step (two rejected points in 10 ns) and gains little. A
16 ps step stopped within 3 ns on a time point that did not converge. About 180 s of each short run
goes to the two operating points, one for the node voltages under the held controls and one in the
transient from them, each with gmin stepping. Starting the transient with uic from the same node
voltages stopped at its first point, because the devices' internal nodes start at zero.

The settling run now also runs 32 cycles after the step instead of 40: 24 cycles for the relock row's
limit and the eight after them that the settling measure needs.

## Operating points and unused block runs

The short run's two operating points now skip the attempts that always failed. Below the first start
of the temperature sweep the direct operating point of the whole deck ended in NaN at tt and ff_cold,
so the sweep goes first there, and the transient's own operating point starts with gmin stepping
(noopiter), because its direct attempt failed after 100 iterations (38 s at tt). The loop bench's
block stage no longer runs ref_delay's sweep against istarve or the two calibration oscillators,
which nothing in the loop bench reads, and it takes the tuning curve's middle point from the band
walk. The model bench drops the ring's control step, which only the fitted oscillator of the loop
bench takes, and keeps the summer's oscillator, whose periods the logic's calibration is made from.

In the CI sign-off run of 752e04e the loop bench took 16.9, 15.8 and 21.7 CPU minutes at tt, ss_hot
and ff_cold (the short run 9.3, 8.7 and 12.8), against 27.2, 24.1 and 34.2 in the run of b799d57,
with every figure the same. The benches whose decks did not change ran 20 to 40 % faster in the same
run, so part of that is the machine's. CI took 134.1 CPU minutes in all.
