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
