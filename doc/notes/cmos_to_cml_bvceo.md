# cmos_to_cml pair above BVceo

## What failed

The first cmos_to_cml drove an npn pair straight from dvdd levels, with its collectors on rppd loads to avdd. The pair emitters sit about 0.3 V above avss, so the device that is off saw 2.2 V from collector to emitter at tt and 2.35 V at ff_cold. The npn13G2 model sets its safe-operating limit at 1.6 V (vce_max), which is near the open-base breakdown of the device.

## Cause

A CML output at avdd level and a CMOS input at dvdd level leave the whole difference across one transistor.

## Fix

npn cascodes now sit on top of the pair, with their bases at three quarters of avdd from an rppd divider (about 24 uA, decoupled with a cap_cmim). The pair collectors stay near 1 V and every npn in the block stays under 1.6 V from collector to emitter. The pair base at dvdd is then at most 0.3 V above its collector, which keeps it out of saturation.
