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
deck, with its three filters, about three times as long at 50 ps steps (hand runs at ff_cold, 1171
circuit equations against 472). The gear deck now bounds its steps at 200 ps instead of 50 ps. At
ff_cold and ff_hot_low the charge into vctrl moved by under 0.01 fC and into vc1 by under 0.1 fC,
and the run took a third of the time. The preset case (two DACs, filters and state_feedback loads
for 100 ns at 200 ps steps) adds about 10 s. Its figures moved by under 0.01 ns and 0.01 mV against
120 ns at 100 ps steps (ff_cold and ss_hot).

The CPU time of the same decks moves with the load on the shared machine. With the preset driver
in place and before the two trims above, ff_cold took 256 s in one pass of the bench and 318 s in a
later run of the same decks, with identical figures. Most of it is the summer deck (173 and 208 s).

The two oscillator pairs therefore run in their own deck (relock_summer_osc). Their edges, out of
step with the reference, had set the time step of all twelve pairs. At ff_cold the ten other pairs
alone took 163 to 177 s and the oscillator deck 34 s, against 228 s for the shared deck in the run
just before, and the summer offset and the oscillator periods stayed within 0.05 mV and 0.1 ps.

ref_delay's own oscillator (two instances at 18 and 22 uA) now has its own deck as well
(relock_ref_delay_osc). At ff_cold the two decks took 19 and 6 s against 43 s for the shared deck
in the pass before, with the same delays and periods.

The unchanged ref_delay deck took 43 s at ff_cold in that pass, against 30 s in the previous
results, so the machine then ran about 1.4 times slower than when those were taken. The figures
below are from one pass with one ngspice process of ours at a time.

CPU seconds of each ngspice run after these changes (relock bench, final runs):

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
