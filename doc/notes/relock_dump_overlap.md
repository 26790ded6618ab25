# Relock pump charge offset from its rail dumps

## What failed

With the relock pump on (code 31, 2.05 mA in DC), a cycle without phase error still put -0.31 pC into vc1 at tt, and the charge per cycle grew by about 3.1 mA equivalent near zero error against 2.05 mA for long pulses (schematic, relock charge bench at tt, PFD reset 0.63 ns).

## Cause

The relock pump dumps its off current to the rails, because no buffer on this supply can follow vc1 with 2 mA steps. The steering signals of each side came through different gates, so for a short time both pmos switches were on at each edge, which connected vc1 to avss through the source node. The nmos side did the same towards avdd.

## Fix

- The drivers now turn each vc1 switch on one stage after its dump switch is off, and off directly from the level shifter output, before the dump switch turns back on. The zero-error charge fell to -4 fC.
- The extra driver stages cut 0.45 ns from every relock pulse. With the 0.63 ns PFD reset the shortened pulses were no longer linear in width, so the PFD reset was raised to 0.85 ns.
- With both changes, tt gives a fitted relock gain of 2.41 mA, a fit residual of 0.16 pC, -0.14 pC in a cycle without error and a fitted offset of -0.21 pC (85 ps). The model takes these from the bench.
- The vc1 switch drivers load the level shifter outputs unequally (up and dnb carry the large gates), so up reaches the pump 0.23 ns later than dn at tt. Only the dump switches see the late signals.

A dump node held at vc1 by a class-AB buffer would remove the remaining offset.
