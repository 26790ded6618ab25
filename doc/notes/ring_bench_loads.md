# Ring bench currents and loads

## What failed

The ring bench fed the ring, the four tap buffers and the sixteen lane buffers from ideal current sources, each set by a formula for the bias block's 50 uA (VT ln 8 over the corner's rppd). Tap 0 drove a copy of the divide-by-2's input, two emitter followers with their sinks, instead of cml_div2. The range rows then followed the formula, not the bias block's own spread and start-up.

## Fix

The testbench (benches/ring/ring_loaded.spice) now holds the blocks as the top netlist connects them:

| Net | Driven by | Loads |
|---|---|---|
| ib_ring | bias, on transistors, enabled from its own supply | the ring's standing control currents |
| ib_div2 | bias | cml_div2 on tap 0 |
| ib_div23, ib_c2c, ib_m2c, ib_cp, ib_sf | bias | one reference diode each, as in the blocks they feed |
| tap0_p, tap0_n | tap_buffer 0 | cml_div2 with its bias, four lane buffers |
| tap1 to tap3 | tap_buffer 1 to 3 | an unbiased cml_div2 each, as in the top netlist, four lane buffers each |
| lane0 to lane15 | lane_buffer | the lane_load fixture (150 um of Metal3 and two samplers) |

Every block has its own supply, so that its current can be read. The samplers in the lane loads draw from vlane, outside the IP.

signoff's netlist for the ring bench holds only the cells of the bench's own list, which has no bias block. The bench then reads spice/bias.spice itself.

## Result

Since the resistor tails went in (see the note on the CML swing at 125 C), the tap and lane buffers take no bias current, and their ib ports and the bias block's 20 outputs for them are gone. The ring keeps ib_ring for the standing currents of its control mirrors (see the note on the ring's control bandwidth). The bias block still sets the divide-by-2 on tap 0. Supply currents at the lock point, band nearest 2.5 GHz at vctrl = 1.25 V (ring bench, schematic, runs ring_steps_lock):

| Corner | ring_vco | tap_buffer x4 | lane_buffer x16 | bias |
|---|---|---|---|---|
| tt | 3.90 mA | 3.13 mA | 6.38 mA | 0.525 mA |
| ss_hot | 3.28 mA | 2.72 mA | 5.53 mA | 0.558 mA |
| ff_cold | 4.78 mA | 3.65 mA | 7.47 mA | 0.509 mA |
| ss_cold | 3.11 mA | 2.56 mA | 5.20 mA | 0.397 mA |
| ff_hot_low | 4.19 mA | 3.33 mA | 6.83 mA | 0.680 mA |

At tt the three blocks draw 13.4 mA from 2.5 V against the 13.6 mA of the power budget (4.0, 3.2 and 6.4 mA). The bias block drew 1.542 mA at tt with its 27 outputs.
