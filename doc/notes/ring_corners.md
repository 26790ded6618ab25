# Ring figures at the corners and crossings

These are the figures of the ring bench with the final ring_vco, tap_buffer, lane_buffer and bias, from the schematic with wire estimates, loaded as in the top netlist and fed by the bias block. Each corner is one run of `SIGNOFF_CORNER=CORNER python3 benches/run_ring.py`, whose ngspice runs sit in build/runs/CORNER/: ring_band00 and ring_band15 for the control steps and the ends and middles of bands 0 and 15, ring_band01 to ring_band14 for the other band ends, ring_steps_lock for the control steps of the lock band, ring_curve_lock for its inner points, ring_startup for the start from the supply ramp and ring_vctrl_cap for the control input.

| Figure | Bench name | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| Band 0 at 0.5 V (GHz) | f_low_ghz | 1.492 | 1.283 | 1.731 | 1.284 | 1.819 |
| Band 15 at 2.0 V (GHz) | f_high_ghz | 4.765 | 3.777 | 5.868 | 4.195 | 5.258 |
| Least overlap of adjacent bands (% of the wider span) | overlap_min_pct | 71.8 | 68.6 | 75.5 | 66.6 | 73.5 |
| Least span, bands reaching into 2 to 3 GHz (MHz) | span_min_used_mhz | 567 | 484 | 804 | 523 | 633 |
| Least span, all bands (MHz) | span_min_mhz | 567 | 391 | 804 | 443 | 633 |
| Tuning curves rise in every band checked | monotonic | 1 | 1 | 1 | 1 | 1 |
| Band nearest 2.5 GHz at 1.25 V | lock_band | 7 | 10 | 4 | 10 | 4 |
| Ring gain there, 0.875 to 1.625 V (MHz/V) | gain_mhz_per_v | 601.4 | 476.9 | 738.0 | 554.9 | 576.9 |
| Slowest control pole, bands 0, lock and 15 (ns) | control_tau_ns | 0.262 | 0.389 | 0.188 | 0.250 | 0.342 |
| Longest time to 90 % of a control step (ns) | control_settle_ns | 0.546 | 0.761 | 0.458 | 0.648 | 0.635 |
| Change after 1.25 ns, lock band's last step (%) | control_tail_pct | 0.05 | 0.21 | 0.02 | 0.03 | 0.08 |
| Largest vctrl capacitance, 0.5 to 2.0 V (fF) | vctrl_cap_ff | 15.1 | 15.4 | 15.5 | 14.8 | 17.0 |
| Start from the supply ramp, one mismatch sample (ns) | start_ns | 3.56 | 3.88 | 3.74 | 3.84 | 3.75 |
| Worst base-collector voltage, ring (V) | vbc_ring_vco_v | 0.359 | 0.327 | 0.404 | 0.317 | 0.346 |
| Worst base-collector voltage, taps (V) | vbc_tap_buffer_v | 0.319 | 0.295 | 0.345 | 0.284 | 0.306 |
| Worst base-collector voltage, lanes (V) | vbc_lane_buffer_v | 0.383 | 0.364 | 0.406 | 0.341 | 0.374 |
| Saturation margin below 0.45 V (V) | saturation_margin_v | 0.067 | 0.086 | 0.044 | 0.109 | 0.076 |
| Worst base-collector voltage, cml_div2 (V) | vbc_cml_div2_v | 0.303 | 0.398 | 0.242 | 0.233 | 0.402 |
| Ring current at the lock point (mA) | ring_ma | 3.90 | 3.28 | 4.78 | 3.11 | 4.19 |
| Tap buffers (mA) | tap_ma | 3.13 | 2.72 | 3.65 | 2.56 | 3.33 |
| Lane buffers (mA) | lane_ma | 6.38 | 5.53 | 7.47 | 5.20 | 6.83 |
| Bias block (mA) | bias_ma | 0.525 | 0.558 | 0.509 | 0.397 | 0.680 |
| Lane far end at the point nearest 3 GHz (V) | lane_swing_3ghz_v | 0.361 | 0.326 | 0.397 | 0.315 | 0.359 |
| CPU of the bench (minutes) | cpu_minutes | 3.56 | 3.00 | 4.81 | 4.79 | 3.78 |

The whole tuning curve (0.5, 0.875, 1.25, 1.625 and 2.0 V) runs in the lock band, and bands 0 and 15 get their middle point from their control steps. The other bands show only that their high end lies above their low end.

## Against the first cut

The control section was rebuilt for bandwidth (see the note on the ring's control bandwidth), and the first cut's figures (same bench, before that change) differ as follows.

- The pole after a vctrl step went from 3.4 ns to at most 0.39 ns, and vctrl's capacitance from 15.9 to 19.2 fF down to 13.0 to 17.0 fF.
- The gain at the lock point moved from 578, 501 and 677 MHz/V at tt, ss_hot and ff_cold to 601, 477 and 738 MHz/V. Calibration sets the pump current from the gain it measures, so the spread goes into the pump code.
- Spans are 3 to 8 % narrower (602 to 567 MHz at tt, 518 to 484 MHz at ss_hot for the bands in use), because the standing currents keep some latch current at 2.0 V and some track current at 0.5 V. Every band in use still spans more than 450 MHz.
- Band 15 at 2.0 V lost 3 to 5 % (3.92 to 3.78 GHz at ss_hot). The note on the band bank gives what this leaves for the drawn ring.
- The ring draws 0.13 mA more at tt (3.90 mA against 3.77 mA and the budget's 4.0 mA), and the bias block 1.02 mA less (0.525 mA against 1.542 mA), because its 20 outputs for the tap and lane buffers are gone.
- Saturation margins and the lane swing are within 0.003 V of the first cut's, and band 0 at 0.5 V is up to 3 % lower. The start-up is 0.4 to 1.1 ns sooner.
