# Loop bench released before the pump and C1 had settled

## What failed

In the first settling runs vc1 was still 180 mV below the DAC's code at the release after a
six-cycle preset, and the loop started with a frequency error of about 4 % on top of the 90 degree
step (schematic, tt, fitted settling run). At ss_hot the delay cell had not started at all by the
release, and the bench stopped because ref_out did not toggle under the preset.

## Cause

The deck starts from zero, because an operating point of the whole loop does not converge, so the
preset also has to cover the power-up of every block:

- the bias core is up after 40 ns at tt and 60 ns at ss_hot;
- the pmos mirror gates of both pumps are driven by 50 uA references against a few picofarads, so
  the sources reach their current some 100 ns after the sinks (pb is at its final value after about
  150 ns at tt and 190 ns at ss_hot);
- the DAC charges C1 through its own 4.4 kOhm and the preset switch with a time constant of 15 to
  20 ns.

## Fix

The settling run holds the preset for 24 reference cycles (192 ns) from power-up, and the short run, which sign-off makes at tt alone, for 20 (160 ns). A relock in the product
starts from a running loop, so this wait stands for the bias and preset that the sequencer has
already completed, and it is not counted in the relock time.
