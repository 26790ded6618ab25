# Relock blocks at the corners and crossings

These are the figures of the relock bench (`SIGNOFF_CORNER=CORNER python3 benches/run_relock.py`)
at the three sign-off corners and at the two crossings, all from the schematic. Each corner's runs
are in build/runs/CORNER/relock_filter, relock_gear, relock_ref_delay, relock_summer, relock_sf_load
and relock_memory. The summer and memory decks run at reltol 3e-4 (relock_bench_cpu).

The limits come from the four pairs driven at the largest codes (k1 and k2 both at +31 or both at
-32) with vc1 and vctrl at 0.5 V against V_R at 2.0 V, and the other way round. The slopes either
side of zero are secants from -0.35 V to 0 and from 0 to +0.35 V of V_C1 - V_R at k1 = 14, and from
-0.75 V to 0 and 0 to +0.75 V of V_C2 - V_R at k2 = 31. Both sweeps carry k1 = 14 and k2 = 31, so
they share their zero-input case. The mismatch is the larger slope over the smaller, less one. The
summer offset is the delay engaged minus the delay released, at zero input, over the k1 gain. The
oscillator periods are taken with the summer at -0.2 and +0.2 V and k1 = 14.

| Figure | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | Target |
|---|---|---|---|---|---|---|
| Shortest delay, largest codes (ns) | 1.36 | 1.60 | 1.17 | 1.71 | 1.16 | at least 1.0 |
| Longest delay, largest codes (ns) | 3.01 | 3.28 | 2.73 | 3.83 | 2.47 | at most 4.0 |
| Delay at zero input (ns) | 2.18 | 2.45 | 1.92 | 2.70 | 1.84 | about 2.5 at tt |
| k1 slope below zero, k1 = 14 (ns/V) | 1.60 | 1.34 | 1.79 | 1.97 | 1.17 |  |
| k1 slope above zero, k1 = 14 (ns/V) | 1.67 | 1.35 | 1.90 | 2.17 | 1.16 |  |
| k1 slope mismatch (%) | 4.3 | 0.6 | 6.1 | 9.7 | 1.3 | at most 10 |
| k2 slope mismatch (%) | 0.8 | 1.4 | 3.2 | 1.2 | 2.8 | at most 10 |
| k1 per LSB (ns/V) | 0.117 | 0.096 | 0.132 | 0.148 | 0.083 | near 0.125 at tt |
| k2 per LSB (ns/V) | 0.0108 | 0.0100 | 0.0118 | 0.0083 | 0.0105 | near 0.0125 at tt |
| Summer offset, engage high against low (mV) | 0.28 | 0.25 | 1.03 | 0.10 | 1.04 | under 1 |
| Oscillator period, -0.2 V (ns) | 3.59 | 4.25 | 3.03 | 4.52 | 3.11 | runs |
| Oscillator period, +0.2 V (ns) | 4.84 | 5.24 | 4.47 | 6.12 | 4.02 | moves |
| Hold instant after ref_out (ns) | 2.41 | 3.15 | 1.85 | 3.27 | 2.04 | 2.0 to 3.0 if an RC allows |
| Gear charge into vctrl, worst (fC) | 0.39 | 0.50 | 0.52 | 0.71 | 0.83 | at most 1 |
| Gear charge into vc1, worst (fC) | 1.26 | 1.20 | 1.98 | 1.34 | 1.20 | at most 10 |
| Hold pedestal at istarve (uA) | 1.11 | 0.55 | 0.50 | 0.89 | 1.14 |  |
| Droop at istarve over 1.9 ns (uA) | -0.52 | -0.14 | 0.28 | 1.58 | -0.09 |  |
| Hold node droop over 5 ns (uV) | 83 | 145 | 12 | 40 | 121 |  |
| Kick into vctrl per hold (fC) | 0.00007 | 0.00002 | 0.00007 | 0.00007 | 0.00002 |  |
| Load on vctrl (fF) | 7.0 | 6.7 | 7.2 | 6.5 | 7.1 | about 7 |
| Step carried into the next cycle, worst (%) | 9.0 | 11.9 | 10.9 | 6.3 | 13.8 |  |
| Bench CPU (s) | 208 | 171 | 233 | 176 | 209 | at most 300 |
## Open points

- The summer offset is 1.03 mV at ff_cold and 1.04 mV at ff_hot_low, just over 1 mV
  (summer_offset_handover).
- The hold instant sits outside 2.0 to 3.0 ns at ss_hot (3.15 ns), ss_cold (3.27 ns) and ff_cold
  (1.85 ns). It comes from the rppd and MIM ramp in ref_delay and was not changed here; the model
  takes the measured instant at each corner (sample_delay_s).
- The usable delay range at tt is 1.36 to 3.01 ns, not 1.5 to 3.5 ns, because ss_cold must stay
  under 4.0 ns (relock_delay_limits). The delay at zero input is 2.18 ns at tt, the middle of that
  range.
- At tt the k1 LSB is 0.117 ns/V and the k2 LSB 0.0108 ns/V, 6 % and 14 % under their planned
  values. Calibration sets the codes from the measured gain.
- The pedestal at istarve is larger than in the first cut (1.1 uA at tt against 0.5 uA), but it is
  now the same engaged and released, so it no longer moves the phase at the handover.

## CPU seconds per run

| CPU (s) | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| cpu_filter_s | 1 | 1 | 1 | 1 | 1 |
| cpu_gear_s | 13 | 12 | 11 | 14 | 11 |
| cpu_ref_delay_s | 36 | 20 | 30 | 29 | 30 |
| cpu_summer_s | 136 | 113 | 161 | 115 | 145 |
| cpu_sf_load_s | 5 | 6 | 5 | 4 | 4 |
| cpu_memory_s | 17 | 20 | 25 | 15 | 18 |
| relock_cpu_s | 208 | 171 | 233 | 176 | 209 |
