# Pump dump node latched near ground

## What failed

In the loop deck the narrow pump's dump node sat at 0.1 to 0.25 V through the preset and after it,
while vctrl was at 1.2 V (schematic, tt, fitted settling run). The sink node waited at the dump
voltage, so every DN pulse pulled vctrl down by about 470 mV for a nanosecond before C1 restored it
through R1. The relock pump's rdump lagged vc1 by several hundred millivolts in the same way.

## Cause

The source's dump switch is a pmos with its well at avdd. Below about 1 V on the dump node it no
longer passes the source current, while the nmos dump switch of the sink still does. At power-up
the sinks are biased some 100 ns before the pmos sources (see the note on the preset length), so
the sinks pulled the dump node down, the sources could then not push it back, and the buffer's
24 uA tails could not supply the whole sink current of 48 uA at the loop's code.

## Fix

- Narrow pump: the dump buffer's tails went from 24 uA to 72 uA each, more than the whole sink
  current at the loop's codes (48 uA at code 24), so the buffer pulls the dump node up to where
  the pmos switch conducts again. A first fix with a complement beside each dump switch raised the
  narrow pump's static offset from 19 ps to 146 ps at tt (schematic, pump charge bench), because
  the complements' channel charge reached vctrl through the source and sink nodes, so it was
  dropped for the narrow pump.
- Relock pump: a tail above its 2 mA is out of the question, so each dump switch has a complement
  that is on whenever its vc1 switch is off, an nmos beside the source's pmos dump switch and a pmos
  beside the sink's nmos one. The source and sink currents then meet at rdump at any voltage.

## Since then

The narrow dump buffer's mirror loads were lengthened to 2 um, which removed its starvation above
1.6 V (see the note on the narrow dump buffer). While relock is low, two small
tails keep the dump buffer running, so rdump follows vc1 with no switch between them. The relock pump's complement dump switches were removed when its vc1 and dump
switches became equal pairs (see the note on the gated relock pump). The source's pmos switches then
pass the current into rdump at 0.5 V as they do into vc1, because spr rises to about 1.2 V, so the
dump node no longer latches (schematic, pump bench at every corner, runs pump2_relock31_0p50).
