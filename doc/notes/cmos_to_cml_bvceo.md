# cmos_to_cml pair above BVceo

## What failed

The first cmos_to_cml drove an npn pair straight from dvdd levels, with its collectors on rppd loads to avdd. The pair emitters sit about 0.3 V above avss, so the device that is off saw 2.2 V from collector to emitter at tt and 2.35 V at ff_cold. The npn13G2 model sets its safe-operating limit at 1.6 V (vce_max), which is near the open-base breakdown of the device.

## Cause

A CML output at avdd level and a CMOS input at dvdd level leave the whole difference across one transistor.

## Fix

npn cascodes now sit on top of the pair, with their bases at three quarters of avdd from an rppd divider (about 24 uA, decoupled with a cap_cmim). The pair collectors stay near 1 V and every npn in the block stays under 1.6 V from collector to emitter. The pair base at dvdd is then at most 0.3 V above its collector, which keeps it out of saturation.

## Power-up

The base divider first had its capacitor to avss only. It held cas low for a few ns after a 1 ns supply ramp, while the pair already drew its tail current, so the conducting cascode saw 2.36 V from collector to emitter at ss_cold with the landed divider bench and its ideal 50 uA sources (ring phase riding on avdd), and 2.03 V with the bench fed from the bias block (schematic, build/runs/ss_cold). The cascode did not run away: its temperature rise stayed under 1.2 K and its current at the tail value. It was simply above the 1.6 V of the model.

A second capacitor now runs from avdd to cas, three times the one to avss, so the capacitors divide in the same ratio as the resistors and cas follows avdd as it ramps. Over a whole divider bench run, power-up included, the highest collector-emitter voltage of any HBT in the chain is now 1.51 V at ss_cold and 1.58 V at ff_cold (schematic, see the divider chain results note).

## Bleeds

Each cascode also carries about 10 uA from an rppd to avss, so the one on the off side keeps conducting and its emitter never floats. Without them the off side's emitter sat wherever the pair's leakage put it (1.34 V with 0.2 uA at ff_hot_low), and the cascode turned on from that state at every modulus edge. Both outputs sit 15 mV lower for the bleeds, and the swing is unchanged.
