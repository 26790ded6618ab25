# Ring figures at the corners and crossings

These are the figures of the ring bench with the final ring_vco, tap_buffer and lane_buffer, from the schematic with wire estimates, loaded as in the top netlist and fed by the bias block. Each corner is one run of `SIGNOFF_CORNER=CORNER python3 benches/run_ring.py`, whose ngspice runs sit in build/runs/CORNER/: ring_band00 to ring_band15 for the band ends, ring_curve_lock and ring_curve_ends for the inner points, and ring_startup for the start from the supply ramp.

| Figure | Bench name | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| Band 0 at 0.5 V (GHz) | f_low_ghz | 1.516 | 1.284 | 1.784 | 1.302 | 1.838 |
| Band 15 at 2.0 V (GHz) | f_high_ghz | 4.964 | 3.916 | 6.158 | 4.385 | 5.465 |
| Least overlap of adjacent bands (% of the wider span) | overlap_min_pct | 71.5 | 70.6 | 74.1 | 66.7 | 74.2 |
| Least span, bands reaching into 2 to 3 GHz (MHz) | span_min_used_mhz | 602 | 518 | 833 | 538 | 688 |
| Least span, all bands (MHz) | span_min_mhz | 602 | 436 | 833 | 477 | 688 |
| Tuning curves rise in every band checked | monotonic | 1 | 1 | 1 | 1 | 1 |
| Band nearest 2.5 GHz at 1.25 V | lock_band | 7 | 10 | 3 | 9 | 3 |
| Ring gain there, 0.875 to 1.625 V (MHz/V) | gain_mhz_per_v | 578.5 | 500.9 | 677.5 | 569.4 | 543.3 |
| Start from the supply ramp, one mismatch sample (ns) | start_ns | 4.62 | 4.36 | 4.61 | 4.27 | 4.62 |
| Worst base-collector voltage, ring (V) | vbc_ring_vco_v | 0.364 | 0.337 | 0.404 | 0.319 | 0.354 |
| Worst base-collector voltage, taps (V) | vbc_tap_buffer_v | 0.318 | 0.294 | 0.343 | 0.283 | 0.305 |
| Worst base-collector voltage, lanes (V) | vbc_lane_buffer_v | 0.383 | 0.364 | 0.405 | 0.341 | 0.374 |
| Saturation margin below 0.45 V (V) | saturation_margin_v | 0.067 | 0.086 | 0.045 | 0.109 | 0.076 |
| Worst base-collector voltage, cml_div2 (V) | vbc_cml_div2_v | 0.304 | 0.398 | 0.243 | 0.233 | 0.402 |
| Ring current at the lock point (mA) | ring_ma | 3.77 | 3.22 | 4.52 | 2.99 | 4.05 |
| Tap buffers (mA) | tap_ma | 3.12 | 2.72 | 3.65 | 2.56 | 3.33 |
| Lane buffers (mA) | lane_ma | 6.38 | 5.53 | 7.48 | 5.20 | 6.83 |
| Lane far end at the point nearest 3 GHz (V) | lane_swing_3ghz_v | 0.364 | 0.324 | 0.397 | 0.313 | 0.360 |
| CPU of the bench (minutes) | cpu_minutes | 3.69 | 3.51 | 5.09 | 4.71 | 3.92 |

The whole tuning curve (0.5, 0.875, 1.25, 1.625 and 2.0 V) runs in the lock band, and bands 0 and 15 get their middle point. The other bands show only that their high end lies above their low end.

The control input, vctrl, presents 16.7, 18.0 and 16.2 fF at 0.5, 1.25 and 2.0 V at tt and 17.4, 18.3 and 17.0 fF at ss_hot (AC runs of the loaded ring at 100 MHz, schematic). The devices on vctrl did not change.

## Open

After a vctrl step from 0.5 to 1.25 V (tt, band 7, hand run with the bench's loads) the frequency covers 45 % of its change in 2 ns, 77 % in 5 ns and 94 % in 9 ns. Part of this is the control mirrors, part the HBTs' self-heating, whose time constant is about 5 ns. The sampled model uses the static tuning curve and the loop bench's fitted oscillator follows vctrl at once, although a reference cycle is 8 ns.
