# Relock pump's zero-error charge inside its dead zone

## What failed

The budget for the offsets that change at the handover gave the relock pump 4 fC a cycle, on the
grounds that in relock both pumps answer a phase error, so 4 fC moves the settling point by only
4 fC / 2.1 mA = 2 ps. With the gated relock pump that no longer holds. Near lock the error is inside
the relock pump's dead zone (100 to 190 ps at tt), only the narrow pump answers it, and the relock pump's
charge in a cycle without error moves the settling point by that charge over the narrow gain.

At tt the worst relock zero-error charge is 2.06 fC (vc1 = 2.0 V), which is 36 ps at 57 uA,
against a total of 8 ps for the narrow pump, the relock pump and the summer (schematic, pump bench
at tt with the stronger UP nand described below, run pump2_relock31_2p00, figure relock_share_ps).
At ss_hot the same version gave 5.47 fC, or 96 ps.

## Cause

At zero error the UP switch gate still dips towards mid-rail for the skew between P and Q. The
stronger UP nand, tried because it shortens the UP dead zone, deepens that dip, and at vc1 = 2.0 V,
where spr sits highest, it reaches the threshold of the pmos switch. The same sweep without the
stronger nand gave 0.00 fC in its first cycle without error at 2.0 V (run skew1_2p00), and with it
2.04 fC (run comb2_2p00). The waveform of the dip at 2.0 V has not been looked at. At 0.5 and
1.25 V the zero-error charge is under 0.01 fC (runs pump2_relock31_0p50 and pump2_relock_1p25).

## Fix

The UP nand went back to its first strength. The relock zero-error charge is then 0.0003 fC at
2.0 V and 0.0013 fC at 0.5 V, so the relock pump's share at the handover is 0.02 ps (schematic,
pump bench at tt, runs pump2_relock31_0p50 and pump2_relock31_2p00, figure relock_share_ps). At
ff_hot_low the dip still reached the switch and gave 1.36 fC at 2.0 V (24 ps), so the UP gate's
opening pmos went from 6 um to 24 um, which holds the switch gate up through the skew and brings
the charge there to 0.03 fC (runs fupa24_2p00 at ff_hot_low). The cost is a longer UP dead zone
(see the note on the gated relock pump). The bench prints
narrow_offset_ps, relock_share_ps and their sum pump_offset_sum_ps, and takes the narrow gain as
the only one near lock. The 4 fC limit on the relock pump's zero-error charge is not enough for
the handover while the dead zone is wider than the phase residual, where about 0.4 fC is.
