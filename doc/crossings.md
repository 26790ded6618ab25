# Crossings

The sign-off corners pair slow transistors with heat and fast ones with cold. The specification's ranges also allow slow transistors at -40 C and fast ones at 125 C with the supplies at their low ends, so each block's shortest bench is run once at these two crossings, outside CI, and its figures are held to the same limits that the sign-off rows use at the sign-off corners.

| Crossing | Transistors | Temperature | avdd | dvdd | rppd, MIM and HBT |
|---|---|---|---|---|---|
| ss_cold | ss | -40 C | 2.375 V | 1.14 V | wcs |
| ff_hot_low | ff | 125 C | 2.375 V | 1.14 V | bcs |

`make crossings` runs the ring, divider, relock and pump benches at both crossings and keeps each bench's figures in build/crossings/CORNER/BLOCK.txt. `make crossings BLOCKS="ring divider"` runs some of them. The target fails when any bench fails.

## Runs

We ran each bench alone (`SIGNOFF_CORNER=CORNER python3 benches/run_BLOCK.py`, the command the target runs), with at most two ngspice processes at once. Every figure below is from the schematic (transistors with estimated wire loads). The ngspice runs of each bench are in build/runs/CORNER/, in the folders listed with each table. The runs were made from commit d134484; the benches have since moved their measurements into measure/ with the same printed figures (checked at tt, see the measurement README).

The pump bench ran at both crossings after its redesign, and its figures at all five corners are in the results table of doc/notes/pump_bench.md. At the crossings it misses the same rows as at the sign-off corners (narrow zero-error charge, relock dead zone, current in lock) and meets the others. The specification also names a third crossing, passives against transistors (for example ss transistors with bcs rppd and MIM). spicerun has no corner for it, and it was not run.

## Ring

Run folders: ring_band00 to ring_band15, ring_steps_lock, ring_curve_lock, ring_startup and ring_vctrl_cap.

| Figure | Limit | ss_cold | ff_hot_low |
|---|---|---|---|
| Band 0 at 0.5 V, f_low_ghz (GHz) | at most 2.0 | 1.284 | 1.819 |
| Band 15 at 2.0 V, f_high_ghz (GHz) | at least 3.0 | 4.195 | 5.258 |
| Least band overlap, overlap_min_pct (%) | at least 15, and 50 | 66.63 | 73.49 |
| Least span of the bands in use, span_min_used_mhz (MHz) | at least 450 | 523.4 | 633.4 |
| Tuning curves rise, monotonic | 1 | 1 | 1 |
| Ring gain at the lock point, gain_mhz_per_v (MHz/V) | at least 300 | 554.9 | 576.9 |
| Start from the supply ramp, start_ns (ns) | at most 10 | 3.84 | 3.75 |
| Saturation margin below 0.45 V, saturation_margin_v (V) | at least 0 | 0.109 | 0.076 |
| Lane far end near 3 GHz, lane_swing_3ghz_v (V) | at least 0.3 | 0.315 | 0.359 |
| CPU of the bench, cpu_minutes | | 4.34 | 3.71 |

Every ring row is met at both crossings. At ff_hot_low band 0 now reaches down to 1.82 GHz, so 2.0 GHz is inside the range there. The lane swing at ss_cold has the least room, 15 mV above the samplers' 0.3 V.

## Divider chain

Run folders: divider_onset, divider_2ghz, divider_3ghz and divider_4.41ghz (ss_cold) or divider_5.52ghz (ff_hot_low). Each run counts M = 12, 8, 9, 11 and 10 in turn. The top of the band is 5 % above band 15 at 2.0 V in the ring bench.

| Figure | Limit | ss_cold | ff_hot_low |
|---|---|---|---|
| Top of the band counted (GHz) | | 4.41 | 5.52 |
| Cases not counting 2M, of 15, count_errors | 0 | 0 | 0 |
| Least modulus setup slack at cell 1, mod_slack_min_ps (ps) | at least 0 | 303.1 | 314.1 |
| Saturation margin, saturation_margin_v (V) | at least 0 | 0.577 | 0.262 |
| Highest collector-emitter voltage, vce_max_v (V) | at most 1.6 | 1.507 | 1.308 |
| ngspice reruns after a stop, reruns | | 0 | 0 |
| CPU of the bench, cpu_minutes | | 3.64 | 2.27 |

Every divider row is met at both crossings, and neither crossing needed a rerun.

## Relock delay path

Run folders: relock_filter, relock_gear, relock_ref_delay, relock_summer, relock_sf_load and relock_memory.

| Figure | Limit | ss_cold | ff_hot_low |
|---|---|---|---|
| Gear charge into vctrl, gear_q_vctrl_fc_max (fC) | at most 1 | 0.711 | 0.825 |
| Gear charge into vc1, gear_q_vc1_fc_max (fC) | at most 10 | 1.342 | 1.199 |
| Shortest delay, largest codes, delay_min_s (ns) | at least 1.0 | 1.706 | 1.162 |
| Longest delay, largest codes, delay_max_s (ns) | at most 4.0 | 3.832 | 2.469 |
| k1 slope mismatch, k1_slope_mismatch | at most 0.10 | 0.0975 | 0.0132 |
| k2 slope mismatch, k2_slope_mismatch | at most 0.10 | 0.0115 | 0.0285 |
| Summer offset, summer_offset_v (mV) | -1 to 1 | 0.101 | **1.039** |
| Delay oscillator period change, osc_period_change_s (ns) | at least 0.5 | 1.602 | 0.904 |
| CPU of the bench, relock_cpu_s / 60 (minutes) | | 2.96 | 2.19 |

The relock bench prints its CPU in seconds (relock_cpu_s), shown here in minutes.

### Misses

- Summer offset at ff_hot_low, 1.039 mV against 1 mV (relock_summer). The delay at zero input is 1.8402 ns engaged and 1.8390 ns released, 1.2 ps apart, and the k1 sweep's slope is 1.164 ns/V. The same offset is 1.03 mV at ff_cold in the note on the summer offset at the handover, so this is the fast corners' offset, not a crossing of its own.

The rest is met, but three figures sit close to their limits at ss_cold: the k1 slope mismatch (9.75 % against 10 %), the longest delay (3.83 ns against 4.0 ns) and the gear charge into vctrl at ff_hot_low (0.83 fC against 1 fC).

## CPU

| Bench | ss_cold | ff_hot_low |
|---|---|---|
| ring (cpu_minutes) | 4.34 | 3.71 |
| divider (cpu_minutes) | 3.64 | 2.27 |
| relock (relock_cpu_s / 60) | 2.96 | 2.19 |

Other work shared the eight cores during these runs, and one ngspice process takes longer on a loaded machine, so these figures can move by a fifth from run to run.

## Pump and detector

See the results table in doc/notes/pump_bench.md (runs build/runs/ss_cold/pump2_* and build/runs/ff_hot_low/pump2_*, schematic). At ss_cold the narrow pump nets -1.09 fC and at ff_hot_low -0.94 fC a cycle at zero error against 0.25 fC, the relock dead zone is 127 and 104 ps against 30 ps, and the current in lock is 1.08 and 1.46 mA against 0.9 mA. The relock gain, the relock and ramp zero-error charges, the ramp gain, the narrow gain and the wide flag are met at both.
