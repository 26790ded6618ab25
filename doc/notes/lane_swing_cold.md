# Lane buffer swing at -40 C

## What failed

The first lane_buffer had 890 Ohm loads on its 0.4 mA tail, a 0.36 V swing at 27 C. The ring bench at ss_hot measured 0.47 V at the far end of the lane load (schematic). The swing followed the bias current, which is VT ln 8 over rppd, so it scaled with absolute temperature and would fall to about 0.28 V at -40 C, under the 0.3 V the samplers need at 3 GHz.

## Cause

Every CML swing in the ring, the taps and the lanes was the PTAT tail current times an rppd load. The rppd spread cancels between the bias resistor and the load, but temperature does not: the swing at 125 C is 1.33 times and at -40 C 0.78 times its 27 C value.

## Fix

The loads were first lengthened to 3.9 um (about 1.05 kOhm), a 0.42 V swing at 27 C. That held the cold end (0.35 V at the far end at 3.0 GHz, ff_cold) but drove the lane pair to +0.58 V from base to collector at ss_hot, near saturation.

The lane tail is now a 4.1 kOhm rppd and the loads are 920 Ohm (1 x 3.4 um). The swing then follows avdd - Vbe rather than absolute temperature, so one size serves both ends (see the note on the CML swing at 125 C). The least swing is at ss_cold, where both the supply and the temperature are at their low ends.

## Result

Far end of lane 0 at the ring bench point nearest 3.0 GHz (schematic, runs build/runs/CORNER/ring_band*):

| Corner | Swing |
|---|---|
| tt | 0.364 V |
| ss_hot | 0.324 V |
| ff_cold | 0.397 V |
| ss_cold | 0.313 V |
| ff_hot_low | 0.360 V |

Every corner keeps at least 0.3 V, with 13 mV to spare at ss_cold.
