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

## Dump node held at vc1

The remaining offset and the gain of 1.5 times the DC current near zero error both came from the rail dumps. The source and sink nodes moved by several hundred millivolts between the dump state and the vc1 state, and they share that charge with C1 at every switch-over. The break-before-make drivers then left the nodes floating in every gap.

- Both dumps now go to one node, rdump, which a complementary buffer with 125 uA tails holds at vc1, with 4 pF on it. Between pulses the source and sink currents meet at rdump and cancel, so the buffer only carries their mismatch.
- With rdump at the potential of vc1, overlap of a vc1 switch and its dump switch is harmless and a gap is not. Each vc1 switch follows the early latch node of its level shifter and each dump switch the later output, so the vc1 switch closes first.
- Every driver chain is one nand or nor and three inverters, and the four level shifter outputs carry the same load.

| corner | gain (mA) | fitted offset (fC) | zero-error charge (fC) | fit residual (fC) |
|---|---|---|---|---|
| tt | 1.86 | +29 | +62 | 167 |
| ss_hot | 1.89 | +132 | +156 | 144 |
| ff_cold | 1.84 | -52 | -8 | 195 |

These come from the schematic, relock charge bench (pump2_charge_relock, errors from -1 ns to +1 ns, vc1 held at 1.25 V). At tt the offset is a seventh of the first cut's (-205 fC), and at ss_hot a third (-375 fC), but it is not zero, and the charge is not yet linear. Where UP leads, the gain is about 1.7 mA, and where DN leads about 2.05 mA. During an error rdump takes the whole current of one side and moves by up to 0.4 V, and when the lagging side then closes its vc1 switch its node shares that step with vc1. A faster buffer on rdump, or a larger capacitor on it, would shrink both effects.

## Reference and buffer since then

The relock pump's sources and sinks were replaced by one source and one cascoded sink biased from a
reference DAC (see the note on the ramp), and the rdump buffer's tails went from 125 uA to a quarter
of the pump current with 1.5 um and 2 um mirror loads and 8 pF on rdump. The switches and their
drivers are those described above. The zero-error charge and the gain at 0.5 V are in the note on
the relock pump's zero-error charge.
