# CML swing and saturation margin at 125 C

## What failed

The ring, tap and lane stages had PTAT tails into rppd loads, so every swing grew with absolute temperature. At ss_hot the lane pair reached +0.53 V from base to collector (design review of the first cut). The new ring bench measured the same first-cut blocks at ss_hot, band 0 at 0.5 V (schematic, hand run):

| Stage | Worst base-collector voltage |
|---|---|
| ring, track and latch pairs | 0.42 V |
| tap_buffer pair | 0.42 V |
| lane_buffer pair | 0.58 V |

## Cause

A CML pair's base sits at the driving stage's high level, avdd, and its collector swings down to avdd minus its own swing. The base-collector voltage of the conducting device is therefore the stage's swing. With a PTAT tail the swing at 125 C is 1.71 times that at -40 C, while the rppd spread cancels against the bias block's own rppd. The lanes need 0.3 V at the far end at 3 GHz at -40 C, which leaves more than 0.5 V at 125 C.

## Limit

We hold every HBT in the ring, taps and lanes to at most 0.45 V from base to collector. A DC sweep of one npn13G2 at a fixed emitter current (hand runs, schematic) gives the base-collector voltage at which the base current has risen 5 % and 10 % above its value at 0.3 V:

| Corner | 0.4 mA | 0.8 mA |
|---|---|---|
| ss_hot (125 C) | 0.56 V, 0.59 V | 0.55 V, 0.58 V |
| ff_hot_low (125 C) | 0.53 V, 0.56 V | 0.54 V, 0.57 V |
| tt (27 C) | 0.69 V, 0.70 V | 0.68 V, 0.69 V |
| ff_cold (-40 C) | above 0.70 V | above 0.70 V |

0.45 V is 0.08 V below the earliest onset, which is at 125 C. The limit is the same at every corner, so it is conservative when cold.

## Fix

Every fixed CML tail in these blocks is now an rppd resistor: the ring's fixed track tail (2 kOhm), the tap tail (2 kOhm) and the lane tail (4.1 kOhm). The tail current is (avdd - Vbe)/R, and the swing is (avdd - Vbe) times the ratio of load to tail resistor. The rppd spread cancels within the block, so over the corners the swing moves only with avdd - Vbe, from about 1.4 V at ss_cold to about 1.7 V at ff_cold and ff_hot_low. That is a ratio of about 1.2 against 1.71 for a PTAT tail, and the lane pair's worst base-collector voltage in the table below spans 0.341 to 0.405 V. The tail currents themselves still follow the rppd corner. The lane load went from 1.05 kOhm to 920 Ohm, which sets 0.31 V at the far end at 3 GHz at ss_cold, the corner with the least swing.

With no tail mirroring them, the tap and lane buffers' ib ports and the bias block's 20 outputs for them (about 1 mA at tt) have since been removed. The ring's ib now feeds the standing currents of its control mirrors (see the note on the ring's control bandwidth).

A resistor tail also moves the tail current with avdd. In the ring this works against the latch control, whose current falls as avdd drops, and the ring's supply pushing halved. Band 8 at vctrl = 1.25 V at tt moves by -254 MHz/V of avdd against -494 MHz/V with the PTAT tail (hand runs at 2.50 and 2.45 V, schematic).

## Result

Ring bench, worst base-collector voltage over all 37 band and control points (schematic, runs build/runs/CORNER/ring_band00 to ring_band15, ring_curve_lock and ring_curve_ends). The margin is 0.45 V less the worst of ring, taps and lanes. cml_div2 is shown for the divider's owner and is not part of the margin.

| Corner | ring_vco | tap_buffer | lane_buffer | Margin | cml_div2 | Lane far end at 3 GHz |
|---|---|---|---|---|---|---|
| tt | 0.364 V | 0.318 V | 0.383 V | 0.067 V | 0.304 V | 0.364 V |
| ss_hot | 0.337 V | 0.294 V | 0.364 V | 0.086 V | 0.398 V | 0.324 V |
| ff_cold | 0.404 V | 0.343 V | 0.405 V | 0.045 V | 0.243 V | 0.397 V |
| ss_cold | 0.319 V | 0.283 V | 0.341 V | 0.109 V | 0.233 V | 0.313 V |
| ff_hot_low | 0.354 V | 0.305 V | 0.374 V | 0.076 V | 0.402 V | 0.360 V |

The worst margin at a hot corner is now 0.076 V (ff_hot_low), where the onset is nearest. The least margin of all, 0.045 V, is at ff_cold, where the junction stays off until above 0.7 V.

With the ring's rebuilt control section (see the note on the ring's control bandwidth) the ring's worst base-collector voltage is up to 0.010 V lower than above, the taps' and lanes' are within 0.002 V, and the margin is the same within 0.001 V. Those figures are in the note on the ring at the corners.
