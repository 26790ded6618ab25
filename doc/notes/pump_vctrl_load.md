# Narrow pump load on vctrl over budget

## What failed

The first narrow pump loaded vctrl with 37.5 fF, measured as the imaginary admittance at 100 MHz with both steering switches off (schematic, pump DC bench at tt). The pump's share of the C2 budget is under 30 fF.

## Cause

The dump buffer compares vctrl with the dump node through an nmos pair of 4 um by 1 um and a pmos pair of 8 um by 1 um. Their gates alone came to more than half of the load.

## Fix

We reduced the input pairs to 2 um by 0.5 um (nmos) and 4 um by 0.5 um (pmos). The load fell to 15.5 fF, and the narrow currents did not change to the second decimal place in microamperes. The smaller pairs give the buffer more offset, which only moves the dump node a few millivolts from vctrl.

The steering switches were later widened for the slow corner, which brought the load to 19.4 fF at tt.

With the longer dump buffer loads the load is 19.9 fF at tt, 20.2 fF at ss_hot and 18.9 fF at
ff_cold (schematic, pump bench, run pump2_dc, cp_vctrl_cap_f).
