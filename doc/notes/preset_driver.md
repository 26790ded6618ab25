# Preset of C1 through the DAC

The preset must bring vc1 and vctrl within 10 mV of V_R in under ten reference cycles (80 ns), from
either end of the range. loop_filter now presets in two steps. A driver, enabled by preset, slews C1
onto V_R for the first 26 to 46 ns (ff_cold to ss_hot), and then the switches from vr close and
take out the driver's last few millivolts, so the final level is the DAC's own.

## What failed

A CI run of the loop at ss_hot reached the release with vc1 still at 1.03 V, rising with a time
constant of tens of ns. The preset case of the relock bench (schematic, ss_hot, hand run
diag_preset_base with the previous loop_filter, measured against vr at the same instant) gave:

| Direction | vc1 - vr at 80 ns | within 10 mV after |
|---|---|---|
| vc1 0.5 V to V_R 1.9 V | -51 mV | not within 120 ns |
| vc1 2.0 V to V_R 0.48 V | +25 mV | 102 ns |

## Cause

The switches from vr closed at once, so C1 shared its charge with the small vr node and pulled V_R
itself most of the way to the old vc1 level (1.17 V at 5 ns in the up case). The DAC then charged
C1 through its own output resistance (about 4.4 kOhm, 4.9 kOhm at ss_hot) and the switch, about
25 ns a time constant at ss_hot. A step of 1.5 V needs five of them to come within 10 mV.

A first driver left on through the whole preset did not help, for the same reason: with vr tied to
vc1 it followed a V_R that was itself being dragged (hand run diag_preset_drv1, 78 ns at ss_hot).

## Fix

- The switches from vr close only when the driver's window ends (fin), so V_R stays at the DAC's
  level while C1 slews.
- The driver is an nmos pair with a pmos mirror and a pmos pair with an nmos mirror, both in unity
  gain from vr onto vc1 with C1 as their compensation. The nmos pair works above about 1.1 V and
  the pmos pair below about 1.3 V, and far from V_R both push C1 the same way.
- Tails of about 250 uA and wide mirror outputs keep the slewing near 70 mV/ns and the output
  stage saturated at 0.5 and 2.0 V. With narrow mirrors the pmos pair's output settled 20 mV
  above V_R at 0.5 V (hand run diag_preset_drv3).
- The driver reaches vc1 through a transmission gate. Without it, the tail nodes emptied into C1
  through the input devices when the tails turned off, about 20 mV that the switches then took
  the rest of the preset to remove.
- The window is an rppd and MIM ramp (78 kOhm, 0.6 pF) into an inverter, started by preset and
  emptied when preset falls. The bias runs from drv and drvb through rppd, so the driver draws
  nothing outside the window.
- C1 is trimmed from 44.6 to 44.2 um a side, because the driver's input gates add about 50 fF
  on vc1.

The DAC (vref_dac) is unchanged. vr now also carries the gates of the two input devices on vr,
about 0.1 pF, so the DAC's step into its load in the loop is slower by under 1 ns.

## Result

Relock bench, preset case (schematic, runs relock_preset):

| Corner | within 10 mV, worst (ns) | error at 80 ns, worst (mV) | vc1 up (ns) | vc1 down (ns) |
|---|---|---|---|---|
| tt | 36.5 | 1.36 | 35.3 | 35.3 |
| ss_hot | 48.6 | 2.71 | 46.4 | 48.2 |
| ff_cold | 27.5 | 0.50 | 26.6 | 26.4 |
| ss_cold | 44.3 | 2.36 | 43.8 | 42.3 |
| ff_hot_low | 31.2 | 1.60 | 24.2 | 29.6 |

In lock the driver adds under 50 pA of leakage on vc1 at ff_hot_low (operating point, vc1 at 0.5 and
2.0 V, against the previous loop_filter), and a few nA on avdd.

A preset shorter than the window (about 50 ns) leaves vc1 at the driver's offset from V_R, a few
millivolts, because the switches from vr never close.
