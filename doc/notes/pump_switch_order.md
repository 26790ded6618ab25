# Narrow pump offset from the order of its switches

## What failed

After the pump inputs were given their own buffers, the narrow pump put -6.9 fC into vctrl in every cycle without phase error, a static offset of 126 ps (schematic, charge bench at tt). The switch gates were on for almost the same time, 941 ps for the source and 896 ps for the sink.

## Cause

The level shifter's outb is its latch node and switches one stage ahead of out on both edges. The sink's vctrl switch followed dn and its dump switch followed dnb, so the dump switch opened about 0.1 ns before the vctrl switch closed. During that gap the sink pulled its node down, and the node then took its charge from vctrl. The source side had the same order reversed, and its gap fell at the end of the pulse, where the charge goes to the dump.

## Fix

Both vctrl switches now follow the latch nodes (upb and dnb) and both dump switches follow out (up and dn). Each vctrl switch then closes before its dump switch opens, and a gap can only occur when the pulse ends, on the dump side. The sink path needs three inverters instead of two for its polarity. The offset fell to -1.0 fC (19 ps) at tt. The relock drivers follow the same rule.
