# Relock pump leaking into vc1 in lock

## What failed

With relock low the relock pump must put nothing into vc1, because in lock only the narrow pump
can balance it, at 20 ps per fC. The lock run showed 0.23 fC a cycle into vc1 at ss_hot and
1.07 fC at ff_hot_low, that is 29 nA and 134 nA, or 4 ps and 19 ps of static phase offset that
appears only after the handover (schematic, pump bench, run pump2_lock, charge of the vc1 source
over each cycle). At tt, ff_cold and ss_cold it was under 0.001 fC.

## Cause

The source, 2560 um wide, is off in lock with its gate at avdd, but at 125 C its subthreshold
current is about 130 nA. With nowhere else to go it raised spr and flowed through the dump switch,
which stays on, into rdump, which then rested on vc1 through a transmission gate. The sink did the same
the other way at a smaller current.

## Fix

While relock is low, spr is held at ground and snr at avdd by small switches, and both dump switch
drivers take relock as a second input, so that all four switches are off. The vc1 switches then see
a reversed gate voltage. The relock input is in series on the edge that ends a window, where the
dump takes the current back, so that device is twice as wide as the one it is in series with.

Hand runs of the lock case at ff_hot_low gave +0.06 fC at 0.5 V and -0.03 fC at 2.0 V with both
fixes (runs leak2_0p50 and leak2_2p00), against -0.16 and -0.26 fC with the source side alone
(runs leak_0p50 and leak_2p00). The relock charges at tt moved by under 8 fC in 1 pC (run lk_1p25
against pump2_relock_1p25 before the change). The bench prints the worst charge into vc1 in lock
as lock_vc1_charge_fc and its offset as lock_vc1_offset_ps. The figures at every corner are in
the note on the pump bench.
