# Lane buffer swing at -40 C

## What failed

The first lane_buffer had 890 Ohm loads on its 0.4 mA tail, a 0.36 V swing at 27 C. The ring bench at ss_hot measured 0.47 V at the far end of the lane load (schematic). The swing follows the bias current, which is VT ln 8 over rppd, so it scales with absolute temperature and would fall to about 0.28 V at -40 C, under the 0.3 V the samplers need at 3 GHz.

## Cause

Every CML swing in the ring, the taps and the lanes is the PTAT tail current times an rppd load. The rppd spread cancels between the bias resistor and the load, but temperature does not: the swing at 125 C is 1.33 times and at -40 C 0.78 times its 27 C value.

## Fix

We lengthened the lane loads to 3.9 um (about 1.05 kOhm), a 0.42 V swing at 27 C. The ring bench at ff_cold now measures 0.35 V at the far end of lane 0 at 3.0 GHz (schematic). The price is a larger swing at 125 C, where the input pair's base-collector junction is forward biased by the same amount.
