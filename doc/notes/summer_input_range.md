# Summer inputs cannot follow 0.5 to 2.0 V

## What failed

The gm summer compares V_C1 and V_C2 with V_R, which all sit anywhere from 0.5 to 2.0 V, on a 2.375 V supply at ss_hot. A DC sweep of the hv devices gives 0.72 V of Vgs for the nmos and 0.88 V for the pmos at 1 uA/um (tt). An nmos pair needs its input above about 0.9 V and a pmos pair below about 1.3 V, so neither covers the range, and a source follower on vctrl fails the same way.

## Cause

The input range spans almost the whole supply, and thick-oxide thresholds leave no room for a single-type pair or follower.

## Fix

Each input reaches its pair through a coupling MIM whose far plate (b1, b2) is reset to vb (about 0.7 V) while V_R is taken. After that the plate sits at vb + alpha (V - V_R), inside the pmos pair's range, whatever the common level. The reset ends when engage rises or retake falls, so V_R is stored as charge and no switch toggles on vctrl at the sample instant. The sample-and-hold moved to the summer output, the gate of the istarve device, where its kick lands on the summing node.

The floating plates leak through the reset switch junctions. The droop over a long relock must be checked at 125 C.
