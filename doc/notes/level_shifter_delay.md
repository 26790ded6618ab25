# Level shifter slower than intended

## What failed

The level shifter takes 0.56 to 0.62 ns from its dvdd input to its avdd outputs at tt, against an aim of about 150 ps (schematic, charge bench at tt, with the narrow pump as its load). The UP and DN paths matched to 12 ps with equal loads. At ss_hot the same paths take 0.94 to 0.99 ns, and up, which also drives the relock switch drivers, 1.2 to 1.26 ns.

## Cause

The hv nmos pull-downs only see dvdd on their gates, about 50 uA per um at 1.2 V, so the cross-coupled hv pmos must be kept weak for the latch to flip. A latch node then rises slowly through that pmos. In the first version this made the falling output 0.59 ns slow and the rising one 0.20 ns, which also left out and outb switching 0.3 ns apart.

## Fix

- Each output now follows one latch node through three inverters, the first with a low threshold, so rise and fall take about the same time and out and outb cross together.
- Wider pull-downs and stronger pmos did not help, because the extra drain capacitance cancelled the extra current.
- The absolute delay does not enter the loop, because the UP and DN paths are identical. Its effect on pulse width is handled by the PFD reset length.

A current-mirror or Wilson-type latch was tried and was slower (0.4 to 1.4 ns).
