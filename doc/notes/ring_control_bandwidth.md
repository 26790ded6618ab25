# Ring control bandwidth

The ring's fine control steers each stage's current between its track and latch pairs. A PMOS input degenerated to avdd sets the latch current, which falls as vctrl rises, and an NMOS input degenerated to ground, folded once, sets the track current added to the fixed resistor tail. Both reach the four stages through NMOS mirrors.

## What failed

The frequency followed a vctrl step with a pole of about 3.4 ns. A hand run with the first-cut control section (schematic, tt, band 7, vctrl stepped 0.5 to 1.25 to 0.5 V through 1 kOhm, ring bench loads, run build/runs/tt/ring_old_steps) gave:

| Step | Pole | 90 % reached | Share of the change at 1, 2, 5 and 9 ns |
|---|---|---|---|
| 0.5 to 1.25 V | 3.47 ns | 7.44 ns | 24, 44, 78, 94 % |
| 1.25 to 0.5 V | 3.40 ns | 6.78 ns | 18, 40, 80, 96 % |

The loop samples once every 8 ns. Its deadbeat relock and its narrow loop both take the ring as following vctrl at once, and a pole of 3.4 ns moves the sampled poles and takes phase margin from the narrow loop.

## Cause

The control mirrors were slow. The latch reference was a 4/0.9 um diode carrying 10 uA at vctrl = 1.25 V, in weak inversion, and its gate line held four 28/0.9 um tails, about 100 um2 of gate. The track path had a PMOS fold and four 20/0.9 um tails in the same way. Each mirror also turned off at one end of the range (the latch above about 1.9 V, the track below about 0.7 V), and a mirror that turns off or comes back on moves at the rate of its diode in weak inversion.

The HBTs' self-heating played no part, although their thermal pole is about 5 ns. The same run with self-heating switched off in every ring HBT (selft=0, run build/runs/tt/ring_old_steps_selft0) gave the same poles within 0.1 %. The same held for the final circuit (ss_hot, band 10, runs build/runs/ss_hot/scratch_final_selft1 and scratch_final_selft0): the poles and frequencies agree within 2 %, and the slow tail is 0.22 % either way. The ring's frequency hardly depends on its HBTs' temperature.

## Fix

- The latch mirror is unity at minimum length: a 3/0.45 um diode and four 3/0.45 um tails, about 7 um2 of gate. Its input PMOS (6/0.4 um over 2.4 kOhm) carries the whole latch current, up to about 180 uA at tt.
- The track fold has a gain of 2 (6 and 12 um PMOS at 0.4 um), and the NMOS mirror after it is unity at 2.5/0.45 um.
- Standing currents from the bias block keep both mirrors conducting at the ends of the range: about 10 uA through the track fold, so 20 uA in each track tail, and about 5 uA into the latch mirror. The ring keeps its ib input for them, and the bias block's output for the ring is now resistor-referenced (0.3 PTAT and 0.7 Vbe/R, like ib_cp), 44 to 55 uA over the corners. A PTAT output gave 61 uA at ss_hot, whose standing current compressed the tuning curve there.
- The fixed track tail went from 2.0 to 2.05 kOhm, so that the stage current at the lock point stays near the first cut's with the standing track current added.
- vctrl sees 13.0 to 17.0 fF over 0.5 to 2.0 V and the five corners (ring bench, ring_vctrl_cap, AC at 100 MHz), against 15.9 to 19.2 fF before (the same deck with the first-cut ring, runs ring_vctrl_cap_before), because the short input devices carry more current on less gate.

## Attempts

Hand runs at band 7 (tt) and band 10 (ss_hot), schematic with the bench's loads, vctrl stepped 1.25, 2.0, 1.25, 0.5 and 1.25 V, measured with measure.ring.control_response (runs in build/runs/tt and build/runs/ss_hot). Each cell gives the worst pole and the worst time to 90 % over the four steps.

| Control section | tt | ss_hot | Runs |
|---|---|---|---|
| First cut (ratios 7 and 5, 0.9 um) | 3.47 ns, 7.44 ns | not run | ring_old_steps |
| Ratio 2 at 0.45 um, no standing current | 0.50 ns, 1.21 ns | 0.69 ns, 1.67 ns | scratch_n1q |
| as above, standing currents of about 10 uA | 0.35 ns, 0.68 ns | 0.45 ns, 0.88 ns | scratch_n2q |
| Latch ratio 1, fold gain 2, about 20 uA standing | 0.24 ns, 0.49 ns | 0.33 ns, 0.61 ns | scratch_n3q |

The last row put 17.8 to 19.4 fF on vctrl at ff_hot_low (8 um input PMOS, hand AC runs of the ring alone, not kept), so the input went to 6 um. Its 20 uA standing currents also cut the spans, and tuning the degeneration then traded span against gain (intermediate ring bench runs, since overwritten):

- 2.6 and 9.1 kOhm: least used span 449 MHz and gain 446 MHz/V at ss_hot.
- 2.1 and 7.8 kOhm with about 10 uA of PTAT standing current: gain 524, 640 and 780 MHz/V at ss_hot, tt and ff_cold.
- 2.3 and 8.5 kOhm with the resistor-referenced standing current: 489 and 749 MHz/V at ss_hot and ff_cold.
- Latch standing current cut from about 10 to 5 uA: worst pole at ss_hot 0.381 against 0.368 ns. Without any (band 15, ss_hot, run build/runs/ss_hot/scratch_nostand_15) the step from 2.0 to 1.25 V had a 0.47 ns pole and the step from 1.25 to 2.0 V took 0.92 ns to 90 %.
- 2.4 and 8.9 kOhm, the final values.

## Measurement

The ring bench steps vctrl through 1 kOhm with a 20 ps edge. The lock band goes 0.5, 1.25, 2.0, 1.25 and 0.5 V, and bands 0 and 15 go 0.5, 1.25, 2.0 and 0.5 V. Each plateau waits 1.25 ns, then averages three cycles, and these plateaus give the ends and middles of bands 0 and 15 as well.

- The pole (control_tau_ns) is a single pole fitted to the phase of both zero crossings of ph0 - ph4 across each step, with the start and final frequencies free within a fifth of the change.
- The settling time (control_settle_ns) is read period by period, from the step to where the frequency stays within 10 % of the change.
- The tail (control_tail_pct) is the change still to come between 1.25 ns after the lock band's last step and the end of its plateau, a share of the step.

`control_step(band, name, ends_hz)` in benches/run_ring.py runs the lock band's steps in any band and returns the worst pole in seconds, for the loop bench's oscillator.

## Result

Ring bench, schematic, runs build/runs/CORNER/ring_band00, ring_band15 and ring_steps_lock:

| Corner | Worst pole | Set by | Worst time to 90 % | Tail | Pole in the lock band |
|---|---|---|---|---|---|
| tt | 0.262 ns | band 7, 2.0 to 1.25 V | 0.546 ns | 0.05 % | 0.262 ns |
| ss_hot | 0.389 ns | band 10, 2.0 to 1.25 V | 0.761 ns | 0.21 % | 0.389 ns |
| ff_cold | 0.188 ns | band 0, 2.0 to 0.5 V | 0.458 ns | 0.02 % | 0.188 ns |
| ss_cold | 0.250 ns | band 0, 2.0 to 0.5 V | 0.648 ns | 0.03 % | 0.218 ns |
| ff_hot_low | 0.342 ns | band 4, 2.0 to 1.25 V | 0.635 ns | 0.08 % | 0.342 ns |

The ring therefore follows vctrl within 1 ns to 90 %, with a pole of at most 0.39 ns, at every corner and crossing. The rest of the ring's figures are in the note on the ring at the corners. The standing currents and the unity mirrors cost 0.13 mA at tt (ring 3.90 mA against 3.77 mA), and the bias block saves 1.02 mA.
