# Level shifter slower than intended

## What failed

The level shifter takes 0.56 to 0.62 ns from its dvdd input to its avdd outputs at tt, against an aim of about 150 ps (schematic, charge bench at tt, with the narrow pump as its load). The UP and DN paths matched to 12 ps with equal loads. At ss_hot the same paths take 0.94 to 0.99 ns, and up, which also drives the relock switch drivers, 1.2 to 1.26 ns.

## Cause

The hv nmos pull-downs only see dvdd on their gates, about 50 uA per um at 1.2 V, so the cross-coupled hv pmos must be kept weak for the latch to flip. A latch node then rises slowly through that pmos. In the first version this made the falling output 0.59 ns slow and the rising one 0.20 ns, which also left out and outb switching 0.3 ns apart.

## First fix

- Each output followed one latch node through three inverters, the first with a low threshold, so rise and fall took about the same time and out and outb crossed together.
- Wider pull-downs and stronger pmos did not help, because the extra drain capacitance cancelled the extra current.
- A current-mirror or Wilson-type latch was tried and was slower (0.4 to 1.4 ns).

## Second version

The 18 devices of every instance, 46 times over, weighed on the loop deck, and the relock drivers loaded up and dnb far more than dn and upb, so up reached the pump 0.23 ns after dn at tt. We cut the shifter to 8 devices and moved the heavy loads into the pump.

- An lv inverter, the latch (two hv pull-downs and two cross-coupled hv pmos) and one output inverter on the latch node make up the cell. outb is the latch node itself and out its inverse.
- The pump now presents one small inverter on each of up, upb, dn and dnb, about 4 fF, and its own buffers drive the switches. The two shifters therefore carry the same load.
- A transistor sweep with 4 fF loads found no sizing below about 260 ps at tt. Raising the pull-downs to 8 um with 1.6 um pmos gave the best balance between the two edges, and the latch still flips at ss_hot with a current margin of 1.7.
- A common-gate pull-down fed from in (no input inverter) was tried. It pushed the input node up to 0.69 V when the latch flipped, and it was no faster.

| corner | up rise (ps) | up fall (ps) | up to dn skew (ps) |
|---|---|---|---|
| tt | 317 | 369 | 0.8 |
| ss_hot | 567 | 566 | 2.2 |
| ff_cold | 192 | 252 | 0.5 |

The figures come from the schematic, charge bench (pump2_charge_narrow at each corner). The aim of 200 ps is not met. The later pump bench, with the relock pump's gating on the latch nodes, gives 0.64 ns for the up rise at ss_hot (ls_up_rise_s, see the relock pump latency note). The two runs differ in the pump around the shifter and in the stimulus, and which of these makes the 74 ps was not separated. The delay itself does not enter the loop, because both paths are the same, but the longer latch rise widens every pulse, and the PFD reset still has to cover it.
