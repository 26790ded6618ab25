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

## Input pairs out of saturation at the ends

At vctrl = 2.0 V and ss_hot the dump node sat 45 mV below vctrl, and 37 mV above it at 0.5 V
(schematic, DC operating point of the pump alone with the switches idle, run dcoff at ss_hot). The
nmos pair's input device had only 0.49 V across it, because the pmos mirror diode, 24 um by 2 um at
36 uA, pulled its drain down to 1.23 V. In triode the pair had about 36 uS of transconductance, and
the 1.6 uA of idle mismatch between source and sink took 45 mV to carry. Each time the source or
the sink switches between dump and vctrl, its node (about 170 fF of mirror drains) then moves by
that much, which gave -5.4 fC at 2.0 V (schematic, pump bench at ss_hot, run pump2_relock31_2p00).

The mirror loads are now 72 um (pmos) and 24 um (nmos), still 2 um long. Their lower gate voltage
keeps both input pairs saturated.

| Corner | dump minus vctrl at 0.5 / 1.25 / 2.0 V, before (mV) | after (mV) |
|---|---|---|
| tt | | +23.5 / +3.9 / -14.1 |
| ss_hot | +37.1 / -0.3 / -44.8 | +22.9 / +1.9 / -26.3 |
| ff_cold | | +25.1 / +6.3 / -8.2 |
| ss_cold | | +22.5 / +0.9 / -21.5 |
| ff_hot_low | | +22.2 / +3.2 / -20.9 |

Schematic, run dcoff at each corner. At ss_hot the narrow pump's zero-error charge in lock went to
-1.03 / -1.76 / -3.17 fC at 0.5 / 1.25 / 2.0 V (runs nld_0p50, nld_1p25 and nld_2p00). What is
left of the offset follows the idle mismatch, which changes sign across the range, over the
buffer's transconductance. A smaller offset needs cascoded sinks, a buffer with more gain, or a
slow loop that trims the sink to the source so that the buffer carries no current.

The pump bench with the wider loads gives these zero-error charges (schematic, lock run pump2_lock
at 1.25 V and relock runs pump2_relock31_0p50 and pump2_relock31_2p00 with vctrl held at vc1):

| Corner | 0.5 / 1.25 / 2.0 V (fC) |
|---|---|
| tt | +0.13 / -1.00 / +0.57 |
| ss_hot | -1.03 / -1.74 / -3.18 |
| ff_cold | +1.07 / -0.31 / +1.48 |
| ss_cold | +0.32 / -1.09 / -0.83 |
| ff_hot_low | -0.92 / -0.80 / -0.94 |

Open. The worst is still 4 to 13 times the 0.25 fC limit. Besides the dump offset, the switch edges
leave about -1 fC at 1.25 V, where the offset is a few millivolts: the source node rises by about
70 mV when its pmos switches hand over and settles through the switch for about a nanosecond
(schematic, zero-error lock cycle at tt with probes, run wave2).

A nmos input pair twice as wide (4 um) only moved the offset at 2.0 V and ss_hot from -26.3 mV to
-21.5 mV, and left the +23 mV at 0.5 V where it was (schematic, run dcoff at ss_hot), while adding
gate load on vctrl, so it was not kept.
