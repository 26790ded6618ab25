# Loop deck would not start from preset voltages

We first started the loop deck with .ic on vctrl, vc1 and the DAC output at the predicted lock
voltage. ngspice stopped at the first time point with "timestep too small" on the DAC output. The
DAC's internal ladder nodes carry a few fF behind kOhm resistors, so any step forced between them and
the DAC output has a time constant of femtoseconds. With the supplies ramping from zero, the preset
switch's pmos also forward-biases its drain junction into an n-well still at 0 V.

An operating point of the whole deck did not converge either (gmin and source stepping both failed
after six minutes).

We start from zero with a 1 ns supply ramp and no .ic, and hold the preset for six reference cycles.
The bias is up within about 30 ns (see the note on bias start-up) and the DAC then charges C1 with a
time constant of about 14 ns. The few tens of mV left at the relock are an offset that the deadbeat
removes like any other.

## Start from the preset operating point

Most of the preset went into the power-up, and the whole run was too slow for sign-off at every
corner, so both runs now start from the operating point that the loop holds under preset. The
operating point is taken in its own deck with the controls held at their preset levels by sources,
because the relock control's outputs in d_cosim are undefined until its reset. The run then starts
from those node voltages (.ic on every node, no uic), and the preset only has to cover the control's
reset and the placing of the reference.

- The settling run's deck (fitted oscillator, its phase held where fb is low) converged at tt in 7 s
  with dynamic gmin stepping (schematic, hand run of the settling run).
- The whole deck did not converge: gmin stepping, source stepping and the transient operating point
  all failed in the divider chain's latches and the TSPC cells (hand runs, tt). With 1 GOhm on every
  node, as in the divider bench's first operating points, it converged in 15 s. The operating point
  deck alone carries rshunt=1e9, and the run from it keeps 1 TOhm.
- A start with uic from the settling deck's voltages and the ring and dividers at 0 V stopped at the
  first time point in the lane loads' HBTs, so it was dropped.

The ring then starts from a 300 uA kick 0.2 ns into the run. A hand run of the short run at tt
(first cut ring and pump) gave its first fb edge at 5.1 ns and 20 ring cycles in every fb period
from the second.

## Operating point at -40 C

In CI the short run stopped at ff_cold in its operating point (sign-off run of the landed commit,
build/signoff/faiplace/spec/loop/ff_cold/short_op). The first Newton step gave NaN in the lane loads'
HBTs ("the temperature limiting function received NaN"), and gmin stepping, source stepping and the
transient operating point all failed from there. The same deck converged at 27 C with the ff models in
12 s, and a .nodeset of every node from that point still gave NaN at -40 C in the first step (hand
runs, schematic).

A DC sweep of the temperature from 27 C to -40 C in steps of 6.7 K carries the solution down and
converged in 29 s (hand run). The bench now takes the plain operating point first and falls back to
that sweep when ngspice fails, taking the sweep's last point. tt and ss_hot converge at the first
try, so their runs are unchanged.
