# Relock at ss_hot does not pull in

## What failed

At ss_hot vc1 was 195 mV below the DAC's V_R when the 24-cycle preset ended, against 3 mV at tt.
In each relock cycle the relock pump raised vc1 by 400 to 500 mV across its pulse, and by the next
reference edge vc1 had fallen back to within 5 to 25 mV of where it started. The loop then
pulled in only at the narrow loop's rate and still lagged by 0.18 ns after 80 cycles (schematic,
80-cycle hand run of the settling run at ss_hot).

## Cause

Not confirmed. Something draws a few hundred microamperes from vc1 at 125 C, and the preset's
shortfall points to the same load. The boost code has been applied through the preset since the
relock pump was made warm at the first cycle, so about 2.9 mA flows through each side of the relock
pump into rdump during the preset and between pulses. A mismatch of 5 % between the two sides is more
than the 125 uA tails of the rdump buffer can carry, rdump and the idle source and sink nodes then
leave vc1's potential, and the idle vc1 switches (160 um pmos and 60 um nmos) leak from vc1 at
125 C. A run before that change showed vc1 58 mV short at the end of a 24-cycle preset at ss_hot.

## Next step

Probe rdump, spr and snr against vc1 in the ss_hot deck, and size the rdump buffer for the mismatch
of the largest boost code at ss_hot.

## Relock pump since the ramp by reference

The relock pump now has one source and one cascoded sink whose ratio a replica amplifier holds
at vc1, and its rdump buffer takes a quarter of the pump current for each tail, from the pump's own
gate lines. In DC, at ss_hot, the source and sink match within 1 % from 0.5 to 2.0 V, and rdump
stays within 5 mV of vc1 at 1.25 V and within 50 mV at the ends (schematic, operating point of the
pump alone, code 31). The relock pump's charge in a cycle without error is still far from zero at
the ends of vc1 (see the note on the relock pump's zero-error charge). Whether this moves the ss_hot
relock has not been run, because the loop bench needs the new ramp ports in the top level.
