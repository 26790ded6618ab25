# Pump sign-off bench

benches/run_pump.py measures the bias block, the reference DAC, the pump's DC currents and the
detector, level shifters and pump together, at the corner it is given. The charge of each reference
cycle is the integral of the current of the source that holds vctrl or vc1, over 3 ns before to
5 ns after the reference edge (measure/pump.py). ref and fb come through 50 Ohm with 30 ps edges,
and the ramp bits through level shifters.

| Run | Mode | Held at | Cycles after warm-up | Gives |
|---|---|---|---|---|
| pump2_dc | DC and AC | 0.2 to 2.3 V | | currents, mismatch, compliance, vctrl load, model keys |
| pump2_lock | lock, then relock from cold | 1.25 V | 0, +-10, +-30, +-100 ps, force_up, 500 ps | narrow fit, dead zone, wide flag, reset width, power in lock, cold relock |
| pump2_relock_1p25 | relock, code 31 | 1.25 V | -500, +500, 0 ps, ramp 0 to 7 at zero error | relock gain and offset, ramp zero-error charge |
| pump2_ramp_step | relock, code 31 | 1.25 V | ramp 0 to 7 at 500 ps | ramp gain |
| pump2_relock31_0p50, _2p00 | relock, code 31 | 0.5, 2.0 V | 0, +500, -500 ps | both pumps at the ends |
| pump2_relock63_0p50, _2p00 | relock, code 63 | 0.5, 2.0 V | 0, +500, -500 ps | relock gain at the largest code |

Two ngspice processes run at a time. To stay within 5 CPU minutes the narrow pump is measured at
the ends of vctrl in the relock runs, with vctrl held at vc1, and code 63 is not run at 1.25 V: its
reference there is the code 31 gain scaled by the ratio of the two DC currents (cp_relock63_*).

## Figures

| Figure | Meaning |
|---|---|
| relock_gain_dev_pct | worst deviation of the UP or DN charge per ns at 0.5 or 2.0 V from 1.25 V, codes 31 and 63 |
| relock_zero_charge_fc | worst charge into vc1 in a cycle without error, code 31, 0.5, 1.25 and 2.0 V |
| ramp_gain_error_pct | worst charge per ns of a ramp step against (8 - r)/8, as a share of full scale |
| ramp_zero_charge_fc | worst charge into vc1 without error over the eight steps |
| narrow_zero_charge_fc | worst charge into vctrl without error, lock at 1.25 V and the two ends |
| narrow_gain_dev_pct | as relock_gain_dev_pct, for the narrow pump |
| cp_vctrl_cap_f | pump load on vctrl, both switches off |
| pfd_reset_s, narrow_dead_zone_s, wide_correct | detector overlap, dead zone and lock window |
| pump_lock_avdd_a, power_w | pump current in lock; pump, bias and DAC power |
| relock_first_cycle_ratio | charge of the first cycle after a cold relock against a warm pump |
| bench_cpu_s | CPU seconds of the bench's ngspice processes |

## Results

| Figure | Aim | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| Relock gain, worst deviation from 1.25 V (%) | within 10 | -41.2 | -24.5 | -60.9 | -36.8 | -31.8 |
| Relock charge without error, worst (fC) | under 4 | -827 | 417 | -879 | -802 | -545 |
| Ramp gain, worst error (% of full scale) | within 5 | 3.8 | 4.7 | 3.6 | 3.8 | 4.8 |
| Ramp charge without error, worst step (fC) | under 4 | -180 | -164 | -192 | -121 | -184 |
| Narrow charge without error, worst (fC) | under 0.25 | -1.20 | -3.57 | 2.47 | -1.01 | -1.23 |
| Narrow gain, worst deviation from 1.25 V (%) | within 10 | -6.3 | -7.6 | -5.8 | -6.5 | -6.9 |
| Pump load on vctrl (fF) |  | 19.9 | 20.2 | 18.9 | 20.1 | 20.2 |
| Detector reset overlap (ps) |  | 842 | 1223 | 604 | 1004 | 886 |
| Narrow dead zone (ps) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wide flag right (1) or wrong (0) | 1 | 1 | 0 | 1 | 0 | 1 |
| Pump current in lock (mA) |  | 0.409 | 0.376 | 0.440 | 0.374 | 0.406 |
| Pump, bias and DAC power in lock (mW) |  | 5.67 | 5.80 | 5.72 | 4.18 | 6.93 |
| Cold relock, first cycle against a warm pump | reported | -0.043 | -0.027 | -0.073 | -0.029 | -0.024 |
| Bench CPU (s) | at most 300 | 258 | 252 | 336 | 354 | 248 |

Schematic, pump bench (benches/run_pump.py) at each corner, runs as listed above. The bench's CPU
time varies with the load of the machine: the same bench at tt took 239 to 331 s in earlier runs on
the same day, and at ff_cold and ss_cold it exceeds 300 s.
