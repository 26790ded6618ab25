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
| pump2_lock | lock | 1.25 V | 0, +-10, +-30, +-100 ps | narrow fit, dead zone, wide flag, reset overlap, lock supply |
| pump2_relock_1p25 | relock, code 31 | 1.25 V | 0, +-500, +-1000, +-200, +-100 ps | relock gain, dead zone, zero-error charge, ramp step 0 |
| pump2_ramp | relock, code 31 | 1.25 V | 500 ps then 0 ps at each ramp step 1 to 7 | ramp gain and zero-error charge |
| pump2_relock31_0p50, _2p00 | relock, code 31 | 0.5, 2.0 V | 0, +-500, +-1000 ps | both pumps at the ends |
| pump2_relock63_0p50, _2p00 | relock, code 63 | 0.5, 2.0 V | +-500, +-1000 ps, no warm-up | relock gain at the largest code |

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
| lock_vc1_charge_fc, lock_vc1_offset_ps | worst charge into vc1 in a lock cycle, and the narrow pump's offset to balance it | 0 |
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

| Figure | Aim | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|---|
| Relock gain, worst deviation from 1.25 V (%) | within 10 | +7.0 | -7.4 | +7.9 | +5.4 | +7.7 |
| Relock charge without error, worst (fC) | under 4 | +0.002 | +0.007 | +0.002 | +0.002 | +0.037 |
| Ramp gain, worst error (% of full scale) | within 5 | +3.4 | -3.0 | +4.4 | +2.4 | +4.2 |
| Ramp charge without error, worst step (fC) | under 4 | +1.23 | +1.20 | -1.61 | +1.32 | +1.17 |
| Relock dead zone (ps) | under 30 | 100 | 189 | 76 | 127 | 104 |
| Narrow charge without error, worst (fC) | under 0.25 | -1.00 | -3.18 | +1.48 | -1.09 | -0.94 |
| Narrow gain, worst deviation from 1.25 V (%) | within 10 | +4.6 | -4.3 | +5.4 | -5.1 | -3.1 |
| Narrow offset (ps) | under 5 | +17.1 | +55.0 | -24.9 | +18.9 | +15.7 |
| Relock share at the handover (ps) |  | -0.04 | -0.13 | -0.03 | -0.03 | -0.62 |
| Pump offsets at the handover, sum (ps) | under 8 with the summer | 17.1 | 55.2 | 24.9 | 18.9 | 16.4 |
| Charge into vc1 in lock, worst (fC) | 0 | -0.000 | +0.016 | -0.000 | -0.000 | +0.014 |
| Narrow dead zone (ps) | 0 | 0 | 0 | 0 | 0 | 0 |
| Wide flag right (1) or wrong (0) | 1 | 1 | 1 | 1 | 1 | 1 |
| Detector reset overlap (ps) | short | 850 | 1235 | 609 | 1013 | 893 |
| Pump load on vctrl (fF) | under 30 | 19.5 | 19.7 | 18.7 | 19.6 | 19.7 |
| Pump, bias and DAC current in lock (mA) | near 0.9 | 1.29 | 1.24 | 1.37 | 1.08 | 1.46 |
| Pump current in lock (mA) |  | 0.485 | 0.445 | 0.528 | 0.437 | 0.488 |
| Bench CPU (minutes) | at most 5 | 6.39 | 6.02 | 8.20 | 9.28 | 6.25 |

Schematic, pump bench (benches/run_pump.py) at each corner and crossing, runs as listed above,
design as committed with this note. The relock figures are for code 31 except the gain, which
also covers code 63. The narrow pump's worst zero-error charge is at 2.0 V at ss_hot, ff_cold and
ff_hot_low, and at 1.25 V at tt and ss_cold (see the note on the narrow dump buffer).

The CPU figures were taken with a load average of 4 to 5 on the eight cores. The DC run, the
same work in every run, took 8.0 to 16.3 s in them against 6.6 s in a quieter run, so they
overstate the bench's own cost by up to about two (see the note on the bench's CPU time).

The model key relock_dead_zone_s comes from loop_parameters(), which runs the DC bench and the
relock run at 1.25 V one after the other (100 ps at tt, about 100 CPU seconds, run
loop_pump_check at tt).

Met at every corner and crossing: relock gain flatness, relock and ramp zero-error charge, ramp
gain, narrow gain flatness, the narrow pump's lack of dead zone, the wide flag, the vctrl load and
a relock pump that puts nothing into vc1 in lock.
Not met: the relock dead zone (76 to 189 ps, see the note on the gated relock pump), the narrow
zero-error charge and with it the offset sum (16 to 55 ps, see the note on the narrow dump buffer),
the current in lock (1.08 to 1.46 mA, see the note on the pump current in lock) and the CPU time as
measured. The reset overlap is 609 to 1235 ps, because a shorter reset made the narrow pump worse
(see the note on the short detector reset).

## Relock latency

The bench also prints the time from the detector's edge to the instant when half of a cycle's relock
charge has reached vc1 (relock_latency_ps), and the same less half the error (relock_delay_ps), the
pure delay that the loop model's pump latency stands for. Both come from the ±500 ps cycles of the
1.25 V run at code 31 (schematic, pump bench, hand runs):

| Corner | relock_latency_ps, UP / DN | relock_delay_ps, UP / DN |
|---|---|---|
| tt | 1782 / 1743 | 1532 / 1493 |
| ss_hot | 2529 / 2472 | 2279 / 2222 |
| ff_cold | 1366 / 1341 | 1116 / 1091 |

The relock charge therefore lands around the hold instant, which is what keeps the transistor
relock ringing (see the notes on the relock limit cycle and on the relock pump's latency). No row
holds the latency yet, because no pump design meets what the model asks of it.
