# Relock bench CPU time

The relock bench must stay under 5 CPU minutes a corner, summed over its ngspice runs, because the
loop bench runs its filter, ref_delay and summer parts at every corner before the model. The summer
deck of the first cut alone took about 7 minutes at tt, with thirteen pairs of state_feedback and
ref_delay run for 42 ns at a 20 ps step.

The bench prints the CPU seconds of each ngspice run (cpu_NAME_s) and their sum (relock_cpu_s).

## What was cut

- The summer deck has twelve pairs. The k1 and k2 sweeps share their zero-input case, so every
  case of both sweeps carries k1 = 14 and k2 = 31, and each sweep has three points. Four pairs hold
  the largest codes of both signs at the ends of the input range, one is released (engage low), and
  two run the delay oscillator.
- engage rises at 0.5 ns, before the first reference edge, and each hold node starts at 0.9 V, so
  the fourth reference edge (25 ns) is within about 2 ps of the settled delay and the deck stops at
  29.5 ns.
- Every transient is bounded to 50 ps steps instead of 20 ps. On four pairs at tt the delays moved by
  under 1 ps and the CPU time fell by a fifth.
- The ref_delay sweep has five currents and reads the second reference edge, and the memory deck
  stops after the second cycle that sees the new sample.
- The decks of summer pairs run at reltol 3e-4 instead of the corner header's 1e-4. With twelve
  pairs at 1e-4 the summer deck alone took 293 s at ff_cold and the bench 383 s.
- The input load is a 10 mV ramp in a short transient of the block alone.

On six pairs at ff_cold, 3e-4 moved the delays by 13 ps at most, the slopes either side of zero by
1 % and the summer offset by 0.2 ps, against 1e-4. At 1e-3 the same pairs ran 2.7 times faster, but
the delays moved by up to 40 ps, more than the summer offset that the bench must resolve.

## Result

CPU seconds of each ngspice run (relock bench, final runs, one ngspice process at a time):

| Run | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| relock_filter | 1 | 1 | 1 | 1 | 1 |
| relock_gear | 13 | 12 | 11 | 14 | 11 |
| relock_ref_delay | 36 | 20 | 30 | 29 | 30 |
| relock_summer | 136 | 113 | 161 | 115 | 145 |
| relock_sf_load | 5 | 6 | 5 | 4 | 4 |
| relock_memory | 17 | 20 | 25 | 15 | 18 |
| whole bench | 208 | 171 | 233 | 176 | 209 |

## Preset case and the preset driver

The preset driver and its window add about 30 devices to every loop_filter, which made the gear
deck, with its three filters, about three times as long at 50 ps steps (hand runs at ff_cold, 1171 circuit equations against 472). The
gear deck now bounds its steps at 100 ps instead of 50 ps. At ff_cold and ff_hot_low the charge
into vctrl moved by under 0.01 fC and into vc1 by under 0.1 fC, and the run took half the time. The
preset case (two DACs, filters and state_feedback loads for 120 ns at 100 ps steps) adds 9 to 14 s.

CPU seconds of each ngspice run after these changes (relock bench, final runs, one ngspice process
at a time on a shared machine, so the figures carry some spread from the load):

| Run | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| relock_filter | 1 | 1 | 1 | 6 | 1 |
| relock_gear | 12 | 19 | 15 | 15 | 14 |
| relock_ref_delay | 26 | 27 | 39 | 25 | 26 |
| relock_summer | 124 | 128 | 173 | 127 | 155 |
| relock_sf_load | 5 | 5 | 3 | 4 | 5 |
| relock_preset | 13 | 14 | 9 | 12 | 14 |
| relock_memory | 20 | 15 | 15 | 15 | 20 |
| whole bench | 201 | 208 | 256 | 205 | 234 |
