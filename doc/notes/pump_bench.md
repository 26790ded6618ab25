# Pump sign-off bench

benches/run_pump.py measures the bias block, the reference DAC, the pump's DC currents and the
detector, level shifters and pump together, at the corner it is given. The charge of each reference
cycle is the integral of the current of the source that holds vctrl or vc1, over 3 ns before to
5 ns after the reference edge (measure/pump.py). ref and fb come through 50 Ohm with 30 ps edges,
and the ramp bits through level shifters.

The charge per ns of a pump is the slope between errors of 500 and 1000 ps of each sign, so the
relock pump's dead zone and any fixed charge per pulse stay out of it. The dead zone is the largest
part of a pulse that moved no charge, |e| - |q| / gain, over the cycles with an error at 1.25 V,
0.5 V and 2.0 V. The relock pump's dead zone goes to the loop model as relock_dead_zone_s, which
loop_parameters() now measures with the relock run at 1.25 V besides the DC bench.

| Run | Mode | Held at | Cycles after warm-up | Gives |
|---|---|---|---|---|
| pump2_dc | DC and AC | 0.2 to 2.3 V | | currents, mismatch, compliance, vctrl load, model keys |
| pump2_lock | lock | 1.25 V | 0, +-10, +-30, +-100 ps, force_up | narrow fit, dead zone, wide flag, reset overlap, lock supply |
| pump2_relock_1p25 | relock, code 31 | 1.25 V | 0, +-500, +-1000, +-200, +-100 ps | relock gain, dead zone, zero-error charge, ramp step 0 |
| pump2_ramp | relock, code 31 | 1.25 V | 500 ps then 0 ps at each ramp step 1 to 7 | ramp gain and zero-error charge |
| pump2_relock31_0p50, _2p00 | relock, code 31 | 0.5, 2.0 V | 0, +-500, +-1000 ps | both pumps at the ends |
| pump2_relock63_0p50, _2p00 | relock, code 63 | 0.5, 2.0 V | +-500, +-1000 ps | relock gain at the largest code |

Two ngspice processes run at a time. The narrow pump is measured at the ends of vctrl in the relock
runs, with vctrl held at vc1. Code 63 is not run at 1.25 V, and its reference there is the code 31
gain scaled by the ratio of the two DC currents (cp_relock63_*).

## Figures

| Figure | Meaning | Aim |
|---|---|---|
| relock_gain_dev_pct | worst deviation of the UP or DN charge per ns at 0.5 or 2.0 V from 1.25 V, codes 31 and 63 | within 10 |
| relock_zero_charge_fc | worst charge into vc1 in a cycle without error, code 31, 0.5, 1.25 and 2.0 V | under 4 |
| ramp_gain_err_pct | worst charge per ns of the first cycle of a ramp step against (8 - r)/8, as a share of full scale | within 5 |
| ramp_zero_charge_fc | worst charge into vc1 without error over the eight steps | under 4 |
| narrow_zero_charge_fc | worst charge into vctrl without error, lock at 1.25 V and the two ends | under 0.25 |
| narrow_gain_dev_pct | as relock_gain_dev_pct, for the narrow pump | within 10 |
| narrow_offset_ps | phase error that cancels narrow_zero_charge_fc at the narrow gain | under 5 |
| relock_share_ps | phase error that cancels relock_zero_charge_fc at the narrow gain | |
| pump_offset_sum_ps | the two above, in magnitude, added | under 8 with the summer |
| relock_dead_zone_ps | relock dead zone, worst over the relock runs at code 31 and 63 | under 30 |
| wide_correct | 1 when wide is low at 0, 10 and 30 ps and high at 100 ps, both signs | 1 |
| reset_overlap_ps | UP and DN pulse width at zero error, at the detector output | short |
| cp_vctrl_cap_ff | pump load on vctrl, both switches off | under 30 |
| lock_supply_ma | pump, bias and DAC current from avdd in lock | near 0.9 |
| cpu_minutes | CPU of the bench's ngspice processes | at most 5 |

Inside the relock pump's dead zone only the narrow pump answers a phase error, so the relock
pump's zero-error charge counts against the narrow gain (see the note on the relock pump's
zero-error charge inside its dead zone).

## Results

RESULTS_TABLE
