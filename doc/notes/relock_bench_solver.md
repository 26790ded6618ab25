# Transient start fails with several summer and delay pairs

## What failed

The summer bench places one state_feedback and one ref_delay for every summer input. With one pair the transient ran, but with two or more the initial transient solution under the default sparse solver returned NaN on every node (tt), while a plain operating point of the same deck converged.

## Cause

Each state_feedback holds nodes that have no DC path in some states (the floating coupling plates b1 and b2, the hold node with its switch open, the branches of codes that are off). Repeated pairs make the matrix badly conditioned, and the sparse solver fails at the first time point.

Once the output switch was corrected to hold outside the sample pulse (it is open at the operating point), the hold node also had no DC path, and the deck failed under KLU as well.

## Fix

The hold switch is now also closed while rtrack is high (engage low, or retake high). The summer then sits at I0, so tracking changes nothing, and at an operating point taken with engage low every node of state_feedback has a DC path. The coupling plates b1 and b2 are reset to vb, the hold node is tied to the summing node, and the off code branches sit at the drains of their conducting mirror devices.

A resistor cannot do the same job. The hold node must droop by less than 1% over a 6 ns hold, which needs more than 10 MOhm on 65 fF, and the plates must keep V_R for the whole relock. rppd gives neither in a sensible area.

The memory bench (two pairs, engage low at time zero) runs without rshunt under KLU and under the default solver, with the same delays as with rshunt (tt, schematic, runs relock2_noshunt_klu and relock2_noshunt_sparse). So does a nine-pair summer deck under the default solver, whose delays agree with the rshunt run within 0.1 ps (tt, run relock2_noshunt_summer). A deck that contains state_feedback therefore needs no rshunt as long as engage is low at its operating point. A deck that starts engaged still leaves b1, b2 and the hold node floating and needs `.options klu rshunt=1e12`. The block benches keep that option until they have been rerun without it at every corner.

## Hold sampled in every cycle

The hold is no longer forced to track while rtrack is high (summer_offset_handover), so at an
operating point the hold node floats again, and with the reciprocal cell a deck of twelve summer
pairs did not converge even with rshunt. The relock bench now starts each hold node at 0.9 V with
`.ic`, which fixes it for the operating point and releases it at time zero. The input-load deck
engages the block after its operating point and measures the charge that a 10 mV ramp on vctrl or vc1
draws 10 ns later, because an operating point taken engaged also leaves the b and z plates floating
(ss_hot and ff_hot_low did not converge). At tt it gives 7.0 fF on vctrl where the earlier AC
analysis gave 7.5 fF. The loop deck starts from zero with `uic` and takes no operating point.
