# Planted faults

Three patches in tests/faults/ plant a designer's slip, two in a circuit and one in the logic.
Sign-off applies each one to a copy of the project with `patch -p1` from the root and reruns the
row that must catch it at tt, ss_hot and ff_cold. The row must pass on the clean project and fail
on the copy, and the bench must still exit 0, because a bench that stops catches nothing. No patch
touches a bench or a measurement, and the design files carry no switch for them.

| Patch | Block | Slip | Row that catches it |
|---|---|---|---|
| summer_limit_replica.patch | state_feedback | replica diode Xld of the summer limit drawn 12 um wide instead of mol's 20 um | delay_high_limit (relock.delay_max_s, at most 4.0 ns) |
| narrow_up_switch.patch | charge_pump | narrow UP switch Xsw_up drawn 50 um wide instead of 10 um, five times its dump twin | ref_spur (model.ref_spur_dbc, at most -32 dBc) |
| commit_on_write.patch | faiplace_sequencer | active codes follow the shadows whenever the loop is in lock, not only at a relock request | logic_bench (logic.failures, at most 0) |

The clean figures of the two circuit faults are from the CI sign-off run of commit 1076b6f, which the README lists.
spice/, benches/, measure/ and model/ had not changed since when the patched runs were made. The patched figures are from hand runs
of the bench on a patched copy of the current main, one corner at a time, with the corner headers of
benches/spicerun.py.

## Summer limit replica

Xld sets vlim, the gate of mol, from the 22.5 uA of Xlp, and mol stops the held current there, which
bounds the longest delay. Drawn narrower than mol, Xld puts vlim higher, so mol and the copy-side
limit Xsl pass more than they should and the held current runs past 22.5 uA at the largest codes.
The delay then rises past 4.0 ns at the limit cases. Below the limit mol stays a small degeneration,
so the rest of the summer curve barely moves.

Schematic, relock bench (`SIGNOFF_CORNER=CORNER python3 benches/run_relock.py`), clean and patched:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock.delay_max_s, clean (ns) | 3.01 | 3.28 | 2.73 |
| relock.delay_max_s, patched (ns) | 4.13 | 4.40 | 3.82 |
| relock.delay_min_s, patched (ns) | 1.36 | 1.60 | 1.18 |
| Delay at zero input, patched (ns) | 2.18 | 2.45 | 1.91 |
| Bench exit status, patched | 0 | 0 | 0 |
| Bench CPU, patched (min) | 4.0 | 3.2 | 3.6 |

The row fails at tt and ss_hot. At ff_cold the longest delay stays under 4.0 ns, so that corner
passes, and the fault is caught by the other two.

The other relock rows stay inside their limits on the patched copy at all three corners. The k1
slope mismatch is 2.9, 1.5 and 6.1 % (tt, ss_hot, ff_cold), the k2 mismatch 0.7, 1.3 and 3.2 %, the
summer offset -0.06, 0.007 and 0.005 mV, and the oscillator's period moves by 1.25, 1.00 and 1.43
ns. The preset and the gear charge do not depend on the summer's limit and come out as on the
clean project.

The width was chosen so that the bench still prints a figure at every sign-off corner. The summer
deck stops 29.5 ns into the run, 4.5 ns after the reference edge that it measures, so a delay over
about 4.47 ns fails its measurement and the bench exits 1. ss_hot sits about 0.27 ns above tt, which
leaves a narrow window: over 4.0 ns at tt and under 4.47 ns at ss_hot. We tried two widths:

- Xld at 10 um, half of mol: the delay reached 4.73 ns at tt (hand run of the limit pairs of the
  summer deck with its stop moved to 34 ns, schematic), and the bench itself stopped on the failed
  measurement of the delay at tt.
- Xld at 12 um: 4.13 ns at tt and 4.40 ns at ss_hot, 72 ps under the deck's stop. This is the patch.

## Narrow UP switch

Xsw_up and its dump twin Xsw_upd steer the UP current between vctrl and the dump node, and the
pair is meant to cross together. At five times the width of its twin the pair no longer matches,
and the charge that the pump moves in and out of vctrl within each reference cycle grows several
times over (-14 to +6 fC at tt, run spur_ripple of the patched copy). The ripple at 125 MHz grows
with it. The static offset stays small, so the spur bench's lock search finds its lock condition as
usual.

Model bench (`SIGNOFF_CORNER=CORNER python3 benches/run_model.py --spice-jobs 2`), with its
blocks and the spur bench on the schematic and the ring gain measured at the corner:

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| model.ref_spur_dbc, clean (dBc) | -45.6 | -44.2 | -43.4 |
| model.ref_spur_dbc, patched (dBc) | -25.3 | -25.8 | -21.2 |
| Ripple at 125 MHz, patched (mV) | 22.2 | 25.8 | 32.0 |
| Static offset in the ripple run, patched (ps) | 84 | -18 | 282 |
| Lock condition from the first searched lag, patched (ps) | 125 | 209 | 174 |
| model.jitter_rms_ps, clean (ps) | 4.40 | 4.63 | 4.11 |
| model.jitter_rms_ps, patched (ps) | 4.43 | 4.67 | 4.14 |
| Bench exit status, patched | 0 | 0 | 0 |
| Bench CPU, patched (min) | 11.5 | 9.7 | 12.6 |

The row fails at all three corners. The spur bench stops when the lock condition lies more than
0.5 ns from its first searched lag, and the patched copy stays at most 209 ps from it. The jitter
estimate hardly moves.

Other slips were tried first, all at tt and from the schematic:

| Slip | Figure | Run | Why it was not kept |
|---|---|---|---|
| Bit 4 sink Xsink4 at half width (8 um), which leaves DN at about two thirds of UP at the lock code (24) | -39.0 dBc, static offset -410 ps | model bench | The mismatch is returned within the same pulse, so the ripple only reached 4.6 mV. A larger mismatch moves the lock more than 0.5 ns from the searched lags, where the spur bench stops. |
| C2 device Xc2 at 9.1 by 0.91 um, about 12 fF | -34.7 dBc | spur bench with the tt block figures | Not caught. |
| Xsw_up at 100 um | -17.0 dBc at tt | spur bench with the tt block figures | At ff_cold the spur bench stopped: "the lock condition lies 793 ps from the searched lags". |
| Xsw_up at 40 um | -28.1 dBc | spur bench with the tt block figures | Less margin than 50 um at tt. |

The spur bench runs (`python3 benches/run_spur.py --blocks FILE`) took the block figures of the
bit 4 model bench run at tt, with the narrow pump current of the clean pump. The ff_cold run of the
100 um switch took block figures of an earlier model bench run at ff_cold, which was not repeated
here.

## Commit on write

The sequencer commits the shadows to the active codes only at a relock request, so firmware can
write NSEL, BAND and the gains in any order while the loop stays locked at the old N. The patch
adds locked_now to the commit condition, so every write in MONITOR reaches the pins one cycle
later. NSEL and BAND then move the divider and the band bank before the request, and the request
finds no change and relocks as a phase step from the held V_C1, with no preset.

The logic bench has no corners of its own. It runs its three plant cases (tt, ss_hot, ff_cold)
in one run, so sign-off's rerun at each corner repeats the same run. Logic bench
(`python3 benches/run_logic.py`), model plant from the schematic block figures of the CI sign-off
run of b799d57, on the clean tree at 34bccc8 and on a copy of e5faa4b, which has the same RTL and
bench, with the patch applied:

| Figure | Clean | Patched |
|---|---|---|
| logic.failures | 0 | 12 |
| logic.unknown_outputs | 0 | 0 |
| relock_settle_max (not judged) | 33 | 39 |
| nstep_settle_max (not judged) | 21 | 43 |
| Bench exit status | 0 | 0 |
| Bench CPU (s) | 94 | 119 |

The twelve failures are four checks of the rate change at each of the three plant cases:

- shadow_writes_leave_pins: the pins show N = 22, the new band and the new ICP and VR before the
  request;
- commit_in_one_cycle: the codes reach the pins one write at a time, not in one cycle at the
  request;
- held_write_kept_off_pins: the ICP written during the relock reaches the pins at MONITOR;
- preset_before_engage: no preset comes before engage, because the request sees no change.

The loop still relocks within its bound at every corner, so the lock checks alone would not have
caught the slip.
