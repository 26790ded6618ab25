# Measurement code

The benches turn ngspice output into figures with this package. It reads `wrdata` text and raw files (binary or ascii), finds threshold crossings (`edges`, the edge finder of every bench that reads waveforms), and reduces waveforms and ngspice's printed values to the figures that the sign-off rows judge. Every quantity is in SI units (seconds, volts, amperes, watts) until the figure is printed. A bench keeps its decks, its run schedule and its printing, and everything that turns numbers into a figure lives here with a test.

The ring, divider, relock and pump benches printed the same names and values after their measurements moved here as before (one run of each at tt, schematic, compared line by line). Only their CPU times differed. The ring bench's supply currents and the loop bench's preset error moved later, without a whole run of either bench. Their old and new lines gave identical values on hand-made wrdata files, read through the benches' own `analyse` and `preset_error`. The pump bench's lock current, source and sink mismatch, compliance ranges and reset overlap moved last, and one run of that bench at tt printed the same values before and after.

## Ring figures

| figure | function | definition |
|---|---|---|
| `ring.f_low_ghz`, `ring.f_high_ghz` | `ring.range_ends` | band 0 at vctrl = 0.5 V, and band 15 at 2.0 V |
| `ring.overlap_min_pct` | `ring.least_overlap` | least frequency range shared by adjacent bands, as a share of the wider band's span |
| `ring.span_min_used_mhz` | `ring.least_used_span` | least span (0.5 to 2.0 V) of the bands whose range meets 2.0 to 3.0 GHz, a band touching either end included |
| `ring.monotonic` | `ring.tuning_rises`, `ring.monotonic` | 1 when every curve that was run rises at each point and every band's high end is above its low end |
| `ring.gain_mhz_per_v` | `ring.nearest_band`, `ring.secant_gain` | secant from 0.875 to 1.625 V in the band whose mid-range frequency is nearest 2.5 GHz |
| `ring.start_ns` | `ring.start_time` | first rising edge from which every cycle swings more than half the settled swing, with at least three such cycles |
| `ring.saturation_margin_v` | `devices.highest_by_device`, `ring.base_collector_max`, `ring.saturation_margin` | 0.45 V less the most forward base-collector voltage of any HBT in the ring, tap and lane buffers over every point run |
| `ring.lane_swing_3ghz_v` | `ring.nearest_point` | peak-to-peak swing at the far end of lane load 0, at the point whose frequency is nearest 3.0 GHz |
| `ring.ring_ma`, `ring.tap_ma`, `ring.lane_ma`, `ring.bias_ma` | `ring.supply_current` | mean current delivered by the supply of each block at the lock band and 1.25 V, over the time points of the last three periods |

A frequency is the mean over the last three periods of the rising zero crossings of ph0 - ph4 (`ring.period_edges`, `ring.frequency`), and a point whose first and last of those periods differ by more than 0.5 % raises an error.

## Divider chain figures

| figure | function | definition |
|---|---|---|
| `divider.count_errors` | `divider.cycles_per_period`, `divider.count_errors`, `divider.failing_cases` | cases (frequency and M) in which a counted fb period does not hold exactly 2M tap cycles, or fewer periods than asked were counted |
| `divider.mod_slack_min_ps` | `divider.setup_slack`, `divider.least_slack`, `divider.picoseconds` | least time from a modulus edge at cell 1's input to the clock edge that samples it, over every case; nan when no case had one |
| `divider.saturation_margin_v` | `divider.saturation_onset`, `devices.highest_by_device`, `divider.saturation_margin` | base-collector voltage at which the collector current of one npn at 200 uA has fallen by 1 %, less the most forward base-collector voltage of any HBT while counting |
| `divider.vce_max_v` | `devices.highest_by_device`, `divider.highest` | highest collector-emitter voltage of any HBT in the chain, power-up included |

The fb edges are shifted by one amount that puts them halfway between tap edges, so an fb edge that falls on a tap edge can't move a count by one.

## Relock delay path figures

| figure | function | definition |
|---|---|---|
| `relock.gear_q_vctrl_fc_max`, `relock.gear_q_vc1_fc_max` | `relock.largest_magnitude` | magnitude of the largest net charge into the pin when the gear opens, over vctrl at 0.5, 1.25 and 2.0 V (the deck integrates the charge) |
| `relock.delay_min_s`, `relock.delay_max_s` | `relock.limits` | shortest and longest ref_in to ref_out delay of the four cases at the largest codes of either sign |
| `relock.k1_slope_mismatch`, `relock.k2_slope_mismatch` | `relock.side_slopes`, `relock.mismatch` | larger over smaller of the secant slopes below and above zero input, less one |
| `relock.summer_offset_v` | `relock.end_slope`, `relock.offset_volts` | delay engaged less delay released at zero input, over the k1 sweep's slope from its lowest to its highest input |
| `relock.osc_period_change_s` | `relock.period_change` | period of the delay oscillator at +0.2 V summer input less its period at -0.2 V |

The codes reach the state_feedback pins MSB first in two's complement (`relock.code_pins`).

## Charge pump figures

| figure | function | definition |
|---|---|---|
| `pump.relock_dead_zone_ps` | `pump.side_slopes`, `pump.pulse_dead_zone`, `pump.worst_dead_zone` | largest part of a relock pulse that moved no charge, \|e\| - \|q\| / gain against the UP or DN slope of its own run, over codes 31 and 63 at 0.5 and 2.0 V and code 31 at 1.25 V |
| `pump.relock_latency_ps` | `pump.relock_latencies`, `pump.half_charge_time`, `pump.relock_delay` | time from the leading detector edge to the instant at which half of the cycle's relock charge has passed, at +500 and -500 ps and 1.25 V, the later of the two sides |
| `pump.relock_delay_ps` | `pump.relock_delay` | latency of each side less half its error, the later of the two sides |
| `pump.narrow_dead_zone_s` | `pump.linear_fit`, `pump.dead_zone` | largest error whose charge moved by less than `DEAD_SHARE` (0.5) of the line fitted through the errors of 30 ps and more |
| `pump.narrow_gain_dev_pct`, `pump.relock_gain_dev_pct` | `pump.side_slopes`, `pump.gain_deviation`, `pump.worst` | UP and DN slopes at 0.5 and 2.0 V against those at 1.25 V, the largest deviation with its sign |
| `pump.narrow_zero_charge_fc`, `pump.relock_zero_charge_fc` | `pump.zero_charge`, `pump.worst` | charge of a cycle without error, the largest over the runs with its sign |
| `pump.ramp_gain_err_pct`, `pump.ramp_zero_charge_fc` | `pump.ramp_errors`, `pump.worst` | gain of each ramp step against (8 - r) / 8 of full scale, and the zero-error charge of each step, the largest of each with its sign |
| `pump.pump_offset_sum_ps` | `pump.phase_offset` | phase errors at which the narrow pump cancels the narrow and relock zero-error charges, added in magnitude |
| `pump.wide_correct` | `pump.wide_flag_correct` | 1 when the wide flag is low for every error up to 30 ps and high for every error from 100 ps |
| `pump.cp_narrow_mismatch_pct`, `pump.cp_relock_mismatch_pct` | `pump.source_sink_mismatch` | largest difference of the DC source and sink currents over their mean, at 0.5, 1.25 and 2.0 V |
| `pump.cp_narrow_compliance_low_v`, `pump.cp_narrow_compliance_high_v` and the relock pair | `pump.compliance`, `pump.common_range` | output range over which both the source and the sink current stay within 5 % of their value at 1.25 V |
| `pump.reset_overlap_ps` | `pump.reset_overlap` | the longer of the UP and DN pulses in the cycle without error of the lock run |
| `pump.lock_supply_ma` | `pump.delivered`, `pump.mean_supply_current`, `pump.lock_supply_current` | current delivered by avdd in lock to the narrow pump (over the cycle without error of the lock run), the bias block and the DAC (mean over its 128 codes) |

Code 63 is not run at 1.25 V. Its gain deviation is taken against the code 31 slope there, scaled by the DC currents of the two codes. The loop model takes the relock dead zone through `pump.model_dead_zone`, which sets a negative one (a pump that moves extra charge) to zero, and its compliance range through `pump.common_range` over the narrow and relock pumps. The bench still takes `pump.cp_vctrl_cap_ff` and `pump.cp_vc1_cap_ff` directly from ngspice's measure.

The relock delay is the figure behind the ring of the 90 degree relock. Half the error comes off the latency because the charge of a pulse |e| wide is centred |e| / 2 after its leading edge, and what is left is the delay that the loop model adds.

## Loop figures

| figure | function | definition |
|---|---|---|
| `loop.settle_cycles` | `loop.settle_cycles` | first reference cycle after the step from which the divided phase stays within 15 ps of its final value |
| `loop.residual_ps` | `loop.residual` | worst deviation of the divided phase from its final value over the last eight reference cycles |
| `loop.power_mw` | `loop.average_power` | power delivered by the supplies, averaged over a whole number of reference cycles |
| `loop.agreement_pct` | `loop.agreement` | largest per-cycle difference of the model and transistor step responses, as a share of the step |
| `loop.count_min`, `loop.count_max` | `loop.cycles_per_period`, `loop.count_range` | fewest and most ring rising edges in one fb period after the release, an edge on an fb edge counting in the period it closes |
| `loop.correction_right_sign` | `loop.filter_charge`, `loop.correction_signs` | 1 when, in every cycle with more than 20 ps of error, the filter's charge C1 V_C1 + C2 V_C2 moves across the detector pulse with the sign of the error |
| `loop.judged_each_sign_min` | `loop.judged_signs` | the fewer of the judged cycles with fb lagging and with fb leading |
| `loop.preset_error_mv` | `loop.preset_error`, `loop.worst_preset_error` | distance of vc1 from V_R at the release, the larger of the settling and short runs (a run that was skipped is left out) |

The final value is the mean of the last eight reference cycles. A run whose last eight cycles are not all inside the 15 ps band has not settled, and `settle_cycles` then returns 1000 plus the number of cycles, so it fails any limit while still showing the run length. Fewer than 16 cycles raise an error.

The divided phase of a cycle is the fb rising edge minus its reference edge, so it is positive when fb lags. Each fb edge is paired with the reference edge nearest to it once the expected lag is taken off (`lag`). When fb is compared with `ref_in`, the lag is the delay of ref_delay (about 2.5 ns), because the detector sees the delayed edge. A reference cycle with no fb edge or with two of them is a missing edge or a cycle slip and raises `PhaseError`.

The correction window opens 0.2 ns before the earlier of ref_out and fb and closes 0.2 ns plus the detector's reset width (1.5 ns, the slowest corner's with margin) after the later one. Only windows that lie inside the run are judged, and fewer than three judged cycles raise an error.

For `agreement`, each response is taken relative to its own final value by default, so a static phase offset of the transistors does not count.

## Calibration step figures

The model bench's calibration run (benches/run_calibration.py) puts the vctrl step of the forced-UP periods through the logic's arithmetic, with the constants that rtl/faiplace_cal_constants.svh gives the logic (`calibration.constants`).

| figure | function | definition |
|---|---|---|
| `model.cal_pump_count` | `calibration.fb_count`, `calibration.pump_count` | fb edges over WINDOW cycles at vctrl after the forced periods, less those at the preset, on the ring bench's curve of the band in use, rounded to a whole edge |
| `model.cal_boost_code`, `model.cal_icp_code` | `calibration.divided_code` | round(BOOST_NUM / CAL_PUMP) and round(ICP_NUM / CAL_PUMP), with round(x) = floor(x + 1/2) |
| `model.cal_boost_error_pct`, `model.cal_icp_error_pct` | `calibration.error_pct` | the code less the model's unrounded design value at the corner, over the design value |

The curve is piecewise linear between the ring bench's five points and goes on along its end segments, as the loop model takes it.

## Slips the tests catch

Each slip was planted as a one-line patch in a copy of the repository, and `python3 -m pytest -q tests` was run there. "Before" is the tree before these functions moved out of the benches, "now" is the tree with the moved code and its tests. The calibration step's functions were written with their tests, so they have no "before" ("new"). A slip that was in a bench before is planted in the same way in the function that took its place.

| figure | measurement function | test that catches the slip | slip tried | before | now |
|---|---|---|---|---|---|
| `ring.overlap_min_pct` | `ring.overlaps` | `test_overlap_of_two_bands` | min and max swapped in the shared range | caught | caught |
| `ring.overlap_min_pct` | `ring.overlaps` | `test_overlap_of_two_bands` | divided by the narrower span | caught | caught |
| `ring.overlap_min_pct` | `ring.least_overlap` | `test_least_overlap_in_both_orders` | most overlap for least | caught | caught |
| `ring.f_low_ghz` | `ring.range_ends` | `test_range_ends_are_the_outer_ends` | band 0 at its high end | passed | caught |
| `ring.f_high_ghz` | `ring.range_ends` | `test_range_ends_are_the_outer_ends` | band 15 at its low end | passed | caught |
| `ring.f_low_ghz` | `ring.frequency` | `test_frequency_of_a_sine` | one period too many over the window | caught | caught |
| `ring.f_low_ghz` | `ring.period_edges` | `test_frequency_of_a_sine` | both edges counted (a factor of 2) | caught | caught |
| `ring.span_min_used_mhz` | `ring.least_used_span` | `test_least_used_span_leaves_out_bands_outside_the_range` | max for min | passed | caught |
| `ring.span_min_used_mhz` | `ring.least_used_span` | `test_least_used_span_leaves_out_bands_outside_the_range` | only bands wholly inside 2.0 to 3.0 GHz | passed | caught |
| `ring.monotonic` | `ring.monotonic` | `test_monotonic` | any rise for every rise | caught | caught |
| `ring.monotonic` | `ring.tuning_rises` | `test_tuning_rises_needs_every_curve_and_every_band` | or for and between curves and band ends | passed | caught |
| `ring.gain_mhz_per_v` | `ring.secant_gain` | `test_secant_gain_known_answer` | half the voltage step (a factor of 2) | passed | caught |
| `ring.gain_mhz_per_v` | `ring.secant_gain` | `test_secant_gain_known_answer` | points swapped (sign) | passed | caught |
| `ring.gain_mhz_per_v` | `ring.nearest_band` | `test_nearest_band_in_both_orders` | farthest band for nearest | passed | caught |
| `ring.start_ns` | `ring.start_time` | `test_start_time_of_a_growing_ring` | one edge late | caught | caught |
| `ring.saturation_margin_v` | `ring.saturation_margin` | `test_saturation_margin_picks_the_worst_device_in_both_orders` | least forward device for most | caught | caught |
| `ring.saturation_margin_v` | `ring.saturation_margin` | `test_saturation_margin_picks_the_worst_device_in_both_orders` | sign of the margin | caught | caught |
| `ring.saturation_margin_v` | `ring.base_collector_max` | `test_base_collector_max_has_the_right_sign` | collector less base | caught | caught |
| `ring.saturation_margin_v` | `devices.highest_by_device` | `test_highest_of_each_device_over_runs` | lowest over the points for highest | passed | caught |
| `ring.lane_swing_3ghz_v` | `ring.nearest_point` | `test_nearest_point_in_both_orders` | point farthest from 3 GHz | passed | caught |
| `divider.count_errors` | `divider.count_errors` | `test_every_modulus_counts_2m` | M for 2M | caught | caught |
| `divider.count_errors` | `divider.count_errors` | `test_missing_periods_count_as_errors` | periods not counted go unreported | caught | caught |
| `divider.count_errors` | `divider.cycles_per_period` | `test_every_modulus_counts_2m` | period bounds on the fb edges, not between tap edges | caught | caught |
| `divider.count_errors` | `divider.failing_cases` | `test_failing_cases_counts_cases_not_errors` | cases below zero errors for above | passed | caught |
| `divider.mod_slack_min_ps` | `divider.setup_slack` | `test_setup_slack_takes_the_least` | max for min within a case | caught | caught |
| `divider.mod_slack_min_ps` | `divider.least_slack` | `test_least_slack_in_both_orders` | max for min over the cases | passed | caught |
| `divider.mod_slack_min_ps` | `divider.picoseconds` | `test_picoseconds` | nanoseconds for picoseconds | passed | caught |
| `divider.saturation_margin_v` | `divider.saturation_margin` | `test_margin_is_onset_minus_worst` | sign of the margin | caught | caught |
| `divider.saturation_margin_v` | `divider.saturation_onset` | `test_onset_known_answer` | twice the current drop | caught | caught |
| `divider.saturation_margin_v` | `devices.highest_by_device` | `test_highest_of_each_device_over_runs` | lowest over the runs for highest | passed | caught |
| `divider.vce_max_v` | `divider.highest` | `test_highest_in_both_orders` | min for max | caught | caught |
| `relock.gear_q_*_fc_max` | `relock.largest_magnitude` | `test_largest_magnitude_of_a_negative_charge` | abs() dropped | passed | caught |
| `relock.gear_q_*_fc_max` | `relock.worst_magnitude` | `test_worst_magnitude_keeps_the_sign` | smallest magnitude for largest | caught | caught |
| `relock.k1_slope_mismatch`, `relock.summer_offset_v` | `relock.code_pins` | `test_code_pins_msb_first` | code bits LSB first (a factor of 2 and a sign in k1) | caught | caught |
| same | `bits` in benches/cosim/build.py | `test_code_pins_msb_first` | the same reversal where the bits are made | caught | caught |
| `relock.delay_min_s`, `relock.delay_max_s` | `relock.limits` | `test_limits_either_order` | min and max swapped | caught | caught |
| `relock.k1_slope_mismatch` | `relock.side_slopes` | `test_side_slopes_known_curve` | sign of the lower slope's run | caught | caught |
| `relock.k1_slope_mismatch` | `relock.mismatch` | `test_mismatch_either_order` | smaller over larger | caught | caught |
| `relock.summer_offset_v` | `relock.offset_volts` | `test_offset_volts_sign_and_scale` | engaged and released swapped inside | caught | caught |
| `relock.summer_offset_v` | `relock.end_slope` | `test_end_slope_known_answer` | slope over half the input span | passed | caught |
| `relock.summer_offset_v` | `relock.offset_volts` | none (see below) | engaged and released swapped at the call | passed | passed |
| `relock.osc_period_change_s` | `relock.period_change` | `test_period_change_is_high_input_less_low` | low input less high | passed | caught |
| `loop.correction_right_sign` | `loop.Corrections.right` | `test_corrections_all_right` | correction judged right against the error's sign | caught | caught |
| `loop.correction_right_sign` | `loop.filter_charge` | `test_filter_charge_known_answer` | sign of the filter charge | passed | caught |
| `loop.correction_right_sign` | `loop.divided_phase` | `test_loop_figures` | reference less fb | caught | caught |
| `loop.judged_each_sign_min` | `loop.correction_signs` | `test_corrections_all_right` | only lagging cycles judged | caught | caught |
| `loop.judged_each_sign_min` | `loop.judged_signs` | `test_judged_signs_in_both_orders` | lagging counted twice, leading never | passed | caught |
| `loop.judged_each_sign_min` | `loop.judged_signs` | `test_judged_signs_in_both_orders` | max for min | passed | caught |
| `loop.count_min` | `loop.count_range` | `test_count_range_in_both_orders` | max for min | passed | caught |
| `loop.count_min`, `loop.count_max` | `loop.cycles_per_period` | `test_edge_on_fb_edge_counts_in_the_period_it_closes` | an edge on an fb edge counted in the next period | caught | caught |
| `loop.residual_ps` | `loop.residual` | `test_residual_picks_worst_in_either_order` | abs() dropped | caught | caught |
| `loop.settle_cycles` | `loop.settle_cycles` | `test_loop_figures` | one cycle early | caught | caught |
| `loop.agreement_pct` | `loop.agreement` | `test_loop_figures` | abs() dropped | caught | caught |
| `loop.power_mw` | `loop.average_power` | `test_loop_figures` | sign of -V I | caught | caught |
| `loop.power_mw` | `loop.average_power` | `test_loop_figures` | trapezoid without its half (a factor of 2) | caught | caught |
| `loop.preset_error_mv` | `loop.worst_preset_error` | `test_worst_preset_error_in_both_orders` | min for max | passed | caught |
| `loop.preset_error_mv` | `loop.preset_error` | `test_preset_error_known_answer` | abs() dropped | passed | caught |
| `loop.preset_error_mv` | `loop.preset_error` | `test_preset_error_known_answer` | half the distance | passed | caught |
| `ring.ring_ma` and the other currents | `ring.supply_current` | `test_supply_current_is_positive_while_delivering` | sign of the mean | passed | caught |
| `ring.ring_ma` and the other currents | `ring.supply_current` | `test_supply_current_is_positive_while_delivering` | whole run for the window | passed | caught |
| `ring.ring_ma` and the other currents | `ring.supply_current` | `test_supply_current_is_positive_while_delivering` | half the mean | passed | caught |
| `pump.relock_dead_zone_ps` | `pump.worst_dead_zone` | `test_worst_dead_zone_in_both_orders` | min for max over the runs | passed | caught |
| `pump.relock_dead_zone_ps` | `pump.pulse_dead_zone` | `test_dead_zone_threshold_on_a_charge_ramp` | twice the gain | caught | caught |
| model's relock dead zone | `pump.model_dead_zone` | `test_model_dead_zone_drops_extra_charge` | min for max against zero | passed | caught |
| `pump.relock_delay_ps` | `pump.relock_delay` | `test_relock_delay_takes_half_the_error_off_each_side` | whole error taken off | passed | caught |
| `pump.relock_delay_ps`, `pump.relock_latency_ps` | `pump.side_of` | `test_relock_delay_takes_half_the_error_off_each_side` | UP and DN swapped | passed | caught |
| `pump.relock_latency_ps` | `pump.RelockDelay.worst_latency` | `test_relock_delay_worst_side_in_both_orders` | min for max | passed | caught |
| `pump.relock_delay_ps` | `pump.RelockDelay.worst_delay` | `test_relock_delay_worst_side_in_both_orders` | min for max | passed | caught |
| `pump.narrow_dead_zone_s` | `pump.dead_zone` | `test_dead_zone_threshold_on_a_charge_ramp` | `DEAD_SHARE` doubled | passed | caught |
| `pump.narrow_dead_zone_s` | `pump.dead_zone` | `test_dead_zone_threshold_on_a_charge_ramp` | `DEAD_SHARE` halved | passed | caught |
| `pump.lock_supply_ma` | `pump.lock_supply_current` | `test_lock_supply_current_sums_every_block` | DAC current subtracted | passed | caught |
| `pump.lock_supply_ma` | `pump.lock_supply_current` | `test_lock_supply_current_sums_every_block` | DAC current left out | passed | caught |
| `pump.lock_supply_ma`, `pump.bias_supply_a` | `pump.delivered` | `test_delivered_turns_the_ngspice_sign` | source current left with the ngspice sign | passed | caught |
| `pump.lock_supply_ma`, `pump.pump_lock_avdd_a` | `pump.mean_supply_current` | `test_mean_supply_current_over_its_window` | sign of the mean | passed | caught |
| `pump.lock_supply_ma`, `pump.pump_lock_avdd_a` | `pump.mean_supply_current` | `test_mean_supply_current_over_its_window` | whole run for the window | passed | caught |
| `pump.lock_supply_ma`, `pump.pump_lock_avdd_a` | `pump.mean_supply_current` | none (see below) | dvdd column read for avdd at the call | passed | passed |
| `pump.cp_*_mismatch_pct` | `pump.source_sink_mismatch` | `test_mismatch_takes_the_worst_point_in_both_orders` | min for max over the voltages | passed | caught |
| `pump.cp_*_mismatch_pct` | `pump.source_sink_mismatch` | `test_mismatch_over_the_mean_current` | over the sum, not the mean (a factor of 2) | passed | caught |
| `pump.cp_*_mismatch_pct` | `pump.source_sink_mismatch` | `test_mismatch_over_the_mean_current` | abs() dropped | passed | caught |
| `pump.cp_*_compliance_low_v`, `pump.cp_*_compliance_high_v` | `pump.common_range` | `test_common_range_in_both_orders` | lowest low end for highest | passed | caught |
| model's compliance range | `pump.common_range` | `test_common_range_in_both_orders` | lowest low end of the two pumps for highest | passed | caught |
| `pump.reset_overlap_ps` | `pump.reset_overlap` | `test_reset_overlap_is_the_longer_pulse` | min for max | passed | caught |
| `model.cal_pump_count` | `calibration.fb_count` | `test_fb_count_known_answer` | N for M = N/2 in the count (a factor of 2) | new | caught |
| `model.cal_pump_count` | `calibration.fb_count` | `test_fb_count_follows_the_segment_and_extends_its_ends` | slope not divided by the segment's voltage | new | caught |
| `model.cal_pump_count` | `calibration.pump_count` | `test_pump_count_rounds_the_difference_and_keeps_its_sign` | preset less after (sign) | new | caught |
| `model.cal_boost_code`, `model.cal_icp_code` | `calibration.divided_code` | `test_divided_code_rounds_half_up` | floor for round | new | caught |
| `model.cal_boost_code`, `model.cal_icp_code` | `calibration.divided_code` | `test_divided_code_fails_without_a_positive_count` | a count of zero let through | new | caught |

The summer offset row is symmetric (plus or minus 1 mV), so a sign slip can't change its verdict, but the model takes the offset with its sign. A swap at the call can't be caught by a test, so `offset_volts` takes both delays by name and a positional call raises.

The pump's avdd and dvdd currents come from fixed columns of the lock run's wrdata file. Reading the dvdd column for avdd lowers `pump.lock_supply_ma` at tt from 1.29 mA to about 0.88 mA, under its 0.9 mA limit, and no test fails. The bench prints `pump_lock_avdd_a` (0.485 mA at tt) and `pump_lock_dvdd_w`, where such a swap shows.

The spacing and flow benches are not built yet, so there is no measurement code of theirs to check.

## Conventions

- ngspice reports a source current as positive when it flows into the source's + terminal. A supply that delivers power therefore shows a negative current, so `average_power` sums -V I, `ring.supply_current` negates the mean and the pump bench passes every supply current through `pump.delivered`. Its decks print the source currents unchanged.
- Edge times are linearly interpolated. With hysteresis, an edge counts only after the signal has gone from one side of the band to the other, and its time is the last crossing of the threshold itself.
- A missing file, a truncated or garbled file, a missing vector, time that goes backwards and a value that is not finite all raise `WaveError`.

## Command line

A bench can run the package on a file and read back `name = value` lines:

```
python -m measure loop run.raw --reference ref_in --feedback fb --level 0.6 \
    --hysteresis 0.12 --lag 2.5e-9 --step-time 200e-9 \
    --supply 'avdd=2.5:i(vavdd)' --supply 'dvdd=1.2:i(vdvdd)'
python -m measure edges run.raw ph0 --negative ph4 --edge rising
```

It exits with status 1 and a message on standard error when an input is missing or broken.
