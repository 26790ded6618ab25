# Narrow loop alone from the 90 degree step

A relock that has not locked after 64 cycles is to release the state feedback: engage low, k1, k2
and the relock pump at zero, and the gear open. The narrow loop then has to acquire on its own.
We ran the settling run's 90 degree step that way at tt, and the narrow loop acquires it without a
cycle slip. It settles within 15 ps in 91 cycles, against 42 in the model on the same block
figures, because the relock pump's 8 pF dump capacitor sits on vc1 whenever relock is low.

## Run

The run is the loop bench's settling deck with one option (`make narrow CORNER=tt`, which runs
`benches/run_loop.py --narrow-only --cycles 192`). It ran on commit 6f527e8 and measured its own
block figures first (band 7, narrow pump code 20, V_R code 57). Every block is on transistors
except the ring and the dividers, which are the oscillator fitted to the ring bench. All figures
below come from this schematic run.

The deck keeps the settling run's operating point under preset and its bench clock, which puts
ref_out a quarter period ahead of fb. Only the controls differ:

- The relock control in d_cosim runs with k1, k2 and boost codes of zero. As in the settling run,
  the request comes at 22 ns, the preset ends on the next ref_out edge (24.3 ns), and the detector
  leaves reset on the falling edge after it (28.1 ns).
- engage, relock and retake are tied low, and the k1, k2, boost and ramp bits are tied to ground,
  as in the short run.
- The gear follows preset, so it is closed through the preset and opens at 24.3 ns.

The bench writes the divided phase of every cycle to build/runs/tt/narrow/phase.csv, with the
model's narrow loop for the same step beside it, and the figures to narrow.json.

| Figure | Value |
|---|---|
| Cycles until the divided phase stays within 15 ps | 91 |
| Residual over the last eight cycles (ps) | 0.26 |
| Model's narrow loop, same blocks and step (cycles) | 42 |
| Final divided phase, fb after ref_in (ps) | 2231 |
| Step at the first comparison, from the final phase (ps) | 1907 |
| vc1 against V_R at the end of the preset (mV) | 0.035 |
| CPU of the loop run, operating point and transient (minutes) | 16.05 |
| CPU of the whole command, block benches included (minutes) | 19.29 |

The loop run took 5.0 CPU s per reference cycle, against 10 to 20 s for the settling run with the
relock. The relock control in the deck, whose outputs reach nothing but the preset and the detector
reset, raised locked at cycle 45. The phase was still 72 ps from its final value then, and wide was
last high in cycle 29.

Cycle 0 is the first reference edge after the release. The model columns are the sampled model's
narrow loop (engaged off) for the same step, with C1 as the filter bench gives it (3.04 pF) and with
the 12.4 pF that the run shows on vc1 (see below). Each response is taken from the mean of its own
last eight cycles.

| Cycle | fb after ref_in (ps) | From final (ps) | Model, 3.04 pF (ps) | Model, 12.4 pF (ps) |
|---|---|---|---|---|
| 0 | 4138 | 1907 | 1830 | 1833 |
| 8 | 2359 | 127 | -319 | -71 |
| 16 | 2082 | -149 | -228 | -92 |
| 24 | 2122 | -109 | -99 | -78 |
| 32 | 2132 | -99 | -42 | -66 |
| 40 | 2156 | -75 | -18 | -55 |
| 48 | 2168 | -63 | -8 | -47 |
| 56 | 2178 | -53 | -3 | -39 |
| 64 | 2189 | -42 | -1 | -33 |
| 72 | 2188 | -43 | -1 | -28 |
| 80 | 2196 | -35 | 0 | -23 |
| 88 | 2207 | -25 | 0 | -19 |
| 96 | 2218 | -13 | 0 | -16 |
| 104 | 2223 | -8 | 0 | -13 |
| 112 | 2226 | -5 | 0 | -11 |
| 120 | 2223 | -9 | 0 | -9 |
| 128 | 2228 | -3 | 0 | -7 |
| 136 | 2230 | -1 | 0 | -5 |
| 144 | 2225 | -6 | 0 | -4 |
| 152 | 2227 | -4 | 0 | -3 |
| 160 | 2228 | -3 | 0 | -2 |
| 168 | 2229 | -2 | 0 | -1 |
| 176 | 2230 | -1 | 0 | -1 |
| 184 | 2231 | 0 | 0 | 0 |

A first run of the same deck over 96 cycles ended in the bench's model comparison after ngspice
had finished. Its phase equals the first 96 cycles above. On those 96 cycles the settle count
comes out at 86, but against a final value 15 ps short of this run's, because the phase still
moved about 1 ps per cycle at the end. The target therefore runs 192 cycles.

## Why the tail is slow

The detector pulses follow the phase error: UP less DN at the detector output is within 20 ps of
fb less ref_out in every cycle. The difference to the model is in the filter. We saved vc1, vctrl
and the filter's tap for this run and took the charge through each part of R1. R1 is 33.6 kOhm
(filter bench), and the split that balances the charge into and out of the tap over cycles 12 to
190 is 7.8 and 25.8 kOhm, as drawn. There are three differences:

- **The relock pump's dump capacitor is on vc1.** With relock low, Xrdz_n and Xrdz_p in the charge
  pump connect rdump and its two 4 pF capacitors to vc1. Over cycles 12 to 100, 233 fC left
  through R1b while vc1 fell by 18.8 mV, which makes 12.4 pF (12.0 pF over cycles 12 to 40, 12.8 pF
  over 40 to 100). The narrow loop's zero, R1 times that capacitance, moves from 102 ns
  (13 cycles) to 417 ns (52 cycles), and the tail decays that slowly. The model with c1_f at
  12.4 pF settles in 99 cycles and follows the run within 34 ps from cycle 24 on.
- **The gear opens over the first two comparisons.** Its gates ramp for some tens of ns by design,
  and the detector leaves reset 4 ns after the gear's edge. In cycles 0 and 1, 59 fC a cycle
  entered the tap through R1a, but the voltage across R1b accounts for only 0.9 and 1.8 fC of it,
  so the rest reached vc1 through the gear switch. From cycle 3 on the two resistor currents
  agree. The first comparisons therefore see about R1/4, and the first cycles pull in more slowly
  than the model.
- **Long pulses deliver less than Icp times the pulse.** In cycles 0 to 7, with UP less DN of
  0.35 to 2.0 ns, the charge into the filter was 72 to 81 % of 40.8 uA (code 20) times UP less DN.
  The charge is the one through R1a plus C2 times the change of vctrl, with C2 at 0.175 pF (the
  filter's C2 with the pump and summer loads, without the ring). vctrl swung by 0.12 to 0.29 V
  within each of those cycles, which the pump bench does not see because a source holds its vctrl.
  We have not traced this further.

The first item sets the count. With the 8 pF in parallel, C1 is about four times what the narrow
loop was designed for, in lock as well, since relock is low in MONITOR too. The model takes C1
from the filter bench, which measures loop_filter alone (3.04 pF at tt), so none of its narrow loop
figures include the 8 pF. No circuit was changed for this note.

The loop ends with fb 36 ps behind ref_out at the logic threshold, and UP outlasting DN by 44 ps at
the detector output. At that error the filter takes no net charge, so this is the narrow pump's
offset at code 20 and 1.17 V, together with whatever leaks into vc1 or vctrl. The pump bench gives
+17 ps at code 25 and 1.25 V.

ss_hot and ff_cold were not run.
