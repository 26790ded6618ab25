# cml_to_cmos too slow through an hv pmos fold

## What failed

The first cml_to_cmos folded the current of an npn pair into the dvdd domain through an hv pmos current mirror. In the chain at tt it took 537 ps from cell 1 out to the cell 2 clock at 4.5 GHz ring input, which left 142 ps of setup slack on the modulus path. In a stand-alone check at 1.1 GHz it did not toggle at ss_hot. A second try, with hv pmos switches pushing and pulling the compare node, was still 600 ps at tt and 1.6 ns at ss_hot.

## Cause

The hv pmos devices need about 1.4 V of gate drive at 100 uA, so the diode node of the mirror moves by 0.4 V each edge with only the switched current to charge its gate capacitance. The turn-off edge is the slow one, because the diode current falls towards zero as the node rises. The compare node had the same problem with a 25 to 75 uA source.

## Fix

The converter now shifts each input down by one Vbe (emitter follower) and 0.75 V (rppd with a 54 fF cap_cmim across it), then compares the two levels in an lv nmos pair with an lv pmos mirror load on dvdd. No hv device is in the signal path. The stand-alone delay at 1.1 GHz is 204 ps at tt, 290 ps at ss_hot and 153 ps at ff_cold (rising edge, schematic, from a stand-alone check deck run in build/runs/CORNER/div_c2c with a 1.7 kOhm source and one tspc_div23 clock as load). The chain bench gives the delay in place.
