# Relock blocks at the corners and crossings

These are the figures of the relock bench (`SIGNOFF_CORNER=CORNER python3 benches/run_relock.py`)
at the three sign-off corners and at the two crossings, all from the schematic. Each corner's runs
are in build/runs/CORNER/relock_filter, relock_gear, relock_ref_delay, relock_ref_delay_osc,
relock_summer, relock_summer_osc, relock_sf_load, relock_preset and relock_memory. The summer and
memory decks run at reltol 3e-4 (relock_bench_cpu).

The limits come from the four pairs driven at the largest codes (k1 and k2 both at +31 or both at
-32) with vc1 and vctrl at 0.5 V against V_R at 2.0 V, and the other way round. The slopes either
side of zero are secants from -0.35 V to 0 and from 0 to +0.35 V of V_C1 - V_R at k1 = 14, and from
-0.75 V to 0 and 0 to +0.75 V of V_C2 - V_R at k2 = 31. Both sweeps carry k1 = 14 and k2 = 31, so
they share their zero-input case. The mismatch is the larger slope over the smaller, less one. The
summer offset is the delay engaged minus the delay released, at zero input, over the k1 gain. The
oscillator runs closed through ref_delay alone at 18 and 22 uA, and through the summer at -0.2 and
+0.2 V with k1 = 14. The preset case starts vc1 and vctrl at 0.5 V with the DAC at its top code
(V_R of 1.9 to 2.1 V), and at 2.0 V with the DAC at code 0, and gives the later of the two nodes to
come within 10 mV of V_R for good, and the larger distance 80 ns after the preset edge. V_R is the
DAC's output in the operating point, before the preset loads it.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | Target |
|---|---|---|---|---|---|---|
| Shortest delay, largest codes (ns) | 1.37 | 1.60 | 1.17 | 1.71 | 1.16 | at least 1.0 |
| Longest delay, largest codes (ns) | 3.01 | 3.28 | 2.73 | 3.83 | 2.47 | at most 4.0 |
| Delay at zero input (ns) | 2.18 | 2.45 | 1.92 | 2.70 | 1.84 | about 2.5 at tt |
| k1 slope below zero, k1 = 14 (ns/V) | 1.60 | 1.33 | 1.81 | 1.99 | 1.18 |  |
| k1 slope above zero, k1 = 14 (ns/V) | 1.67 | 1.35 | 1.91 | 2.17 | 1.14 |  |
| k1 slope mismatch (%) | 4.6 | 1.6 | 5.3 | 9.3 | 3.3 | at most 10 |
| k2 slope mismatch (%) | 2.2 | 2.9 | 0.2 | 3.0 | 0.0 | at most 10 |
| k1 per LSB (ns/V) | 0.117 | 0.096 | 0.133 | 0.149 | 0.083 | near 0.125 at tt |
| k2 per LSB (ns/V) | 0.0108 | 0.0101 | 0.0117 | 0.0083 | 0.0104 | near 0.0125 at tt |
| Summer offset, engage high against low (mV) | 0.018 | 0.007 | -0.027 | 0.014 | 0.078 | at most 1 |
| Oscillator period, 18 uA (ns) | 4.88 | 5.43 | 4.36 | 6.12 | 4.11 | runs |
| Oscillator period, 22 uA (ns) | 4.22 | 4.73 | 3.75 | 5.30 | 3.55 | runs |
| Oscillator period, -0.2 V (ns) | 3.69 | 4.27 | 3.03 | 4.53 | 3.12 | runs |
| Oscillator period, +0.2 V (ns) | 4.85 | 5.23 | 4.47 | 6.13 | 3.99 | moves |
| Hold instant after ref_out (ns) | 2.41 | 3.15 | 1.85 | 3.27 | 2.04 | 2.0 to 3.0 |
| Preset within 10 mV, worst (ns) | 36.5 | 48.6 | 27.5 | 44.3 | 31.2 | under 80 |
| Preset error at 80 ns, worst (mV) | 1.36 | 2.71 | 0.50 | 2.36 | 1.60 | under 10 |
| Gear charge into vctrl, worst (fC) | 0.39 | 0.50 | 0.52 | 0.71 | 0.82 | at most 1 |
| Gear charge into vc1, worst (fC) | 1.46 | 1.13 | 1.88 | 1.24 | 1.16 | at most 10 |
| C1 (pF) | 3.038 | 3.332 | 2.745 | 3.329 | 2.748 | 3.0 at tt |
| Hold pedestal at istarve (uA) | 0.72 | 0.38 | 2.49 | 0.84 | 0.20 |  |
| Droop at istarve over 1.9 ns (uA) | -0.22 | -0.05 | 0.01 | 1.49 | 0.29 |  |
| Hold node droop over 5 ns (uV) | 67 | 153 | 16 | 42 | 120 |  |
| Load on vctrl (fF) | 7.0 | 6.7 | 7.2 | 6.5 | 7.1 | about 7 |
| Step carried into the next cycle, worst (%) | 9.0 | 11.8 | 11.0 | 6.1 | 13.9 |  |
| Bench CPU (s) | 214 | 174 | 276 | 211 | 211 | at most 300 |

## Open points

- The hold instant sits outside 2.0 to 3.0 ns at ss_hot (3.15 ns), ss_cold (3.27 ns) and ff_cold
  (1.85 ns). The ramp stage alone spans more than the window allows over the corners, and a
  threshold that follows the nmos threshold lengthened the hot corners instead
  (hold_instant_spread). The model takes the measured instant at each corner (sample_delay_s).
- The usable delay range at tt is 1.37 to 3.01 ns, not 1.5 to 3.5 ns, because ss_cold must stay
  under 4.0 ns (relock_delay_limits). The delay at zero input is 2.18 ns at tt, the middle of that
  range.
- At tt the k1 LSB is 0.117 ns/V and the k2 LSB 0.0108 ns/V, 6 % and 14 % under their planned
  values. Calibration sets the codes from the measured gain.
- The delay at zero input moves with the codes, by up to 11.6 ps at ff_cold between k1 = 14, k2 = 31
  and zero codes, which the handover ramp passes through. Cascoded branches remove it but cost gain
  and slope match, and were not kept (summer_offset_handover). It is not a row of the bench.
- The k1 slope mismatch at ss_cold is 9.3 %, close to its 10 % target. It was 9.7 % before the
  copy plates changed, and 7.6 % in a run of this circuit before the oscillator pairs had their own
  deck, so the deck's time steps alone move it by about 2 %.
- The summer offset is measured at V_R = 1.25 V only. A hand run at ff_cold at 0.5, 1.25 and 2.0 V
  gave -0.18, -0.03 and -0.05 mV (summer_offset_handover).

## Changes

- The copy plates of the summer pairs end on copies of the a-plate switches, which brought the
  summer offset from 1.03 mV (ff_cold) and 1.04 mV (ff_hot_low) to 0.08 mV or less at every corner
  (summer_offset_handover).
- loop_filter presets C1 with a driver for the first 26 to 46 ns and closes the switches from vr
  after it. The preset now comes within 10 mV in 49 ns at worst (ss_hot), where it took over 100 ns
  (preset_driver).
- The calibration oscillator runs at all five corners in both of its forms (the rows above). In the
  first cut it did not start at ss_cold.

## CPU seconds per run

| Run | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| relock_filter | 1 | 1 | 1 | 8 | 1 |
| relock_gear | 9 | 10 | 10 | 12 | 9 |
| relock_ref_delay | 17 | 15 | 19 | 14 | 15 |
| relock_ref_delay_osc | 5 | 4 | 7 | 5 | 6 |
| relock_summer | 118 | 95 | 165 | 113 | 126 |
| relock_summer_osc | 21 | 15 | 25 | 20 | 17 |
| relock_sf_load | 6 | 6 | 6 | 6 | 5 |
| relock_preset | 10 | 8 | 12 | 11 | 11 |
| relock_memory | 26 | 19 | 31 | 22 | 21 |
| whole bench | 214 | 174 | 276 | 211 | 211 |
