# Relock dump node recovering too slowly at low vc1

## What failed

At ff_cold the relock pump's DN charge per ns at vc1 = 0.5 V was 2.34 mA against 2.10 mA at
1.25 V, 11.4 % high, while the sink's DC current was the same at both voltages (schematic, pump
bench at ff_cold, runs pump2_relock31_0p50 and pump2_relock_1p25).

## Cause

During a DN window the source dumps its 2 mA into rdump, and the buffer's 500 uA tails could only
slew the 8 pF back at about 60 mV/ns. After a 1 ns window rdump stood 0.25 V above vc1 and was
still 0.14 V above it 2 ns later (hand run of the 0.5 V case with probes, run wave at ff_cold). The
next cycle then started with the sink node at that level, and the charge of its first 150 ps
depended on the cycle before (-341 fC after an idle cycle, -300 fC after a 1 ns window). With the
bench's order of errors this tilted the slope between 500 and 1000 ps.

## Attempts

Schematic, pump bench at ff_cold, the worst figure over vc1, sign and code:

| rdump buffer | Relock gain deviation (%) | Ramp gain error (% of full scale) |
|---|---|---|
| tails 1/4 of the pump current, first version | 11.4 | 3.8 |
| tails 1/2, input pairs twice as wide, wider mirror loads | 3.8 | 4.9 |
| tails 1/2, input pairs as first built, wider mirror loads | 7.6 | 4.9 |
| tails 3/8, input pairs 1.5 times as wide, wider mirror loads (kept) | 8.0 | 4.4 |

The tails mirror the pump's own gate lines, so every micron added to them slows the lines on a ramp
step, and the first cycle of each step then falls further behind (8 - r)/8. The kept version leaves
some margin on both.
