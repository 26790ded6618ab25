# Dump node recovering slowly at ss_hot

## What failed

In the first charge bench at ss_hot, the narrow pump gave three times its charge gain for errors where DN led (about 210 uC/s against 64 uC/s where UP led), and -43 fC in a cycle with no phase error (schematic, ss_hot). The dump node started at 0.43 V and took eight reference cycles to reach vctrl (1.25 V).

## Cause

- The PFD came out of the operating point with one flip-flop set, so the dump node started far from vctrl.
- The dump buffer had 10 uA tails. At ss_hot it slewed the 1 pF dump node at about 12 mV/ns.
- While the dump node sat below vctrl, the sink node was charged to it between pulses and shared that charge with vctrl at every DN pulse. The cycles with DN leading came first in the bench, so they took the error.

## Fix

- The buffer tails are now 24 uA each, which also shortens its recovery after the pulse imbalance of a relock.
- The bench holds the PFD in reset (rst) for the first 2 ns and runs three cycles without error before it measures.
- The steering switches were widened at the same time (pmos 10 um, nmos 5 um), because body effect left the pmos switch 0.35 V of drop and the source 46 uA at 2.0 V and ss_hot.

With these changes the ss_hot bench gives 54.3 uC/s for the narrow pump with a fit residual of 0.17 fC, and the source delivers 49.3 uA at 2.0 V.
