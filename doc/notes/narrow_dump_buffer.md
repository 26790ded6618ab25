# Narrow pump dump node starved at high vctrl

## What failed

The narrow pump put -21 fC (tt) and -42 fC (ss_hot) into vctrl in a cycle without phase error at
vctrl = 2.0 V, a static offset of 0.4 to 0.8 ns. In DC, with both pulses off, the dump node sat
235 mV below vctrl at 2.0 V and 70 mV above it at 0.5 V (schematic, tt, operating point of the pump
alone with the first cut's buffer).

## Cause

The mirror loads of the buffer's two halves were 1 um long. Near each end of the range only one half
works, and its mirror then runs its two sides at very different drain voltages, so the half's output
current no longer balances the idle mismatch of the pump until the dump node has moved by tens to
hundreds of millivolts.

## Fix

The mirror loads are 2 um long and wide enough for a gate voltage near 1 V at the tail current. The
tails stay at 72 uA, and the input pairs, whose gates load vctrl, are unchanged.

| Corner | Charge without error at 0.5 / 1.25 / 2.0 V (fC) | Gain deviation (%) |
|---|---|---|
| tt | -1.20 / -0.81 / 1.14 | -6.3 |
| ss_hot | 0.01 / -0.67 / -3.57 | -7.6 |
| ff_cold | -2.13 / -0.91 / 2.47 | -5.8 |
| ss_cold | -0.69 / -0.85 / -0.42 | -6.5 |
| ff_hot_low | -1.23 / -0.28 / -0.18 | -6.9 |

Schematic, pump bench. The 1.25 V figure is from the lock run (pump2_lock); the ends come from the
relock runs (pump2_relock31_0p50 and pump2_relock31_2p00), in which vctrl is held at vc1 and the
narrow pump sees the same pulses. At 1.25 V the two modes differ by 0.2 to 0.4 fC.

## Status

The starvation is gone and the offset at 2.0 V is 10 to 20 times smaller, but the figure is still
4 to 14 times the 0.25 fC limit. The buffer still needs a few millivolts to carry the pump's idle
mismatch, which is 3 to 5 % at 0.5 V because the sinks are not cascoded.
