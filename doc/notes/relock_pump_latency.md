# Relock pump latency

## Figure

The relock charge of a cycle reaches vc1 well after the detector decides, and in the 90 degree
relock it lands around the hold instant (see the note on the relock limit cycle). The pump bench
now measures this delay in its relock run at 1.25 V, code 31 (pump2_relock_1p25), for the 500 ps
cycle of each sign.

| Figure | Meaning |
|---|---|
| relock_latency_up_ps, relock_latency_dn_ps | leading detector edge (UP or DN at the PFD output, before the level shifter, through dvdd/2) to the instant at which half of the cycle's relock charge has reached vc1 |
| relock_latency_ps | worse of the two |
| relock_delay_up_ps, relock_delay_dn_ps, relock_delay_ps | the same less half the error, which leaves the pure delay that the loop model's pump latency stands for |

The cycle's window is the bench's charge window (3 ns before to 5 ns after the reference edge).
The half-charge instant takes the current as linear between time points
(measure/pump.py, relock_latencies). For a pulse that the pump passed unchanged but late,
relock_delay_ps is that lateness. A model sweep of the relock pump latency on the CI block
figures (model, not repeated for this note) settles both signs of a 2 ns step only up to about
0.8 ns at tt and ff_cold and 0.5 ns at ss_hot, and those are the aims used here.

## Where the time goes

Schematic, tt, code 31, 1.25 V, 500 ps of error (hand run lat_base under build/runs/tt, same
design and measurement as the bench). Times are from the leading detector edge, at half supply.
The opening path is the leading side's own, and the closing path starts at the other side's edge.

| Stage | UP opens | UP closes (from DN) | DN opens | DN closes (from UP) |
|---|---|---|---|---|
| Level shifter latch node (upb or dnb falls) | 151 | 151 | 151 | 151 |
| Narrow input buffer and its copy (up_gate_copy or dn_gate_copy) | 520 | 545 | 545 | 520 |
| Gating chains (P, Q, up_idle_early, dn_asserted_early) | 555 | 550 | 366 | 438 |
| Switch gate (relock_up_gate, or relock_dn_gate_bar and relock_dn_gate) | 126 | 347 | 210 | 430 |
| Gate crossing | 1352 | 1593 | 1272 | 1539 |

The charge's middle then falls at 1782 ps (UP) and 1743 ps (DN), which is a delay of 1532 and
1493 ps. The switch gate swings rail to rail, but the 160 um pmos switch, with spr near 1.6 V, needs its
gate a threshold below that, about 0.9 V, before it conducts, and the dump switch lets go of the current about 0.2 ns
after the vc1 switch has turned on. Each window therefore closes about 0.25 ns later than it
opens, and this excess is what keeps the dead zone at 100 ps.

## Attempts

Every attempt was a copy of the netlist under build/study, run by hand at tt through the bench's
own cases and measurement: the relock run at 1.25 V, and the code 31 runs at 0.5 and 2.0 V for the
zero-error charges (schematic, folders under build/runs/tt). Only H was run as a whole bench.

| Attempt | Delay UP / DN (ps) | Charge at +-500 ps (fC) | Dead zone (ps) | Narrow zero-error charge at 1.25 / 0.5 / 2.0 V (fC) | Relock zero-error charge at 2.0 V (fC) |
|---|---|---|---|---|---|
| Design as committed | 1532 / 1493 | 955 / -1180 | 100 | -1.00 / +0.13 / +0.57 | +0.001 |
| A: gating from the latch nodes, the copies left as loads | 1331 / 1307 | 762 / -1368 | | | |
| B: three stages for P and dn_asserted_early, two for Q and up_idle_early, each from the other | 1145 / 1225 | 566 / -691 | over 100 | | |
| C: opening from the latch nodes, closing from the level shifter outputs | 1205 / 1246 | 1480 / -1676 | | P about 280 ps ahead of Q at zero error | |
| F2: as B with a separate slow branch for Q and up_idle_early | 1126 / 1151 | 1173 / -1257 | about 60, from the 100 ps cycles | | |
| G: F2 with a 90 um switch gate stack | 1228 / 1241 | 1502 / -1595 | | | |
| H: F2 with wire loads (whole bench) | 1132 / 1166 | 1176 / -1277 | 64 | +0.45 / +2.79 / +0.17 | +1.56 |
| H3: H with 5 um taps on the latch nodes | 1194 / 1225 | | 41 | -0.08 / +1.54 / +0.90 | +7.95 |
| H4: H with equal loads on up and dn | 1131 / 1165 | | 65 | -2.41 / -1.27 / +7.51 | +1.54 |
| H6: H with the copies kept as inverters | 1132 / 1166 | | 64 | -0.16 / +2.01 / +0.09 | +1.57 |
| I3: gating tapped from upb_1 and dnb_2 in place of the copies | 1154 / 1233 | 1128 / -1338 | 21 | +0.50 / +1.49 / +1.65 | +22.2 |
| J: switch gates one stage after the copies, relock gating in the copies | 1360 / 1350 | 464 / -1364 | 289 | -1.33 / -0.30 / +0.25 | +0.001 |
| J2: J rebalanced | 1458 / 1414 | 1033 / -1652 | 138 | -1.11 / -0.11 / +0.44 | +0.001 |
| J3: J with a stronger copy pull-down | 1268 / 1221 | | 200 | -0.17 / +0.82 / +1.44 | +0.001 |
| J4: J2 with a stronger DN closing pull-up | 1464 / 1286 | | 167 | -1.28 / -0.29 / +0.27 | +0.001 |

The lesson of each group:

- Taking the gating from the level shifter's latch node (A to H) removes the narrow buffer and
  copy stages and gives the shortest delay, 1.13 to 1.17 ns. It loads upb and dnb, and the narrow
  pump's steering pair, which is balanced to a few ps on those nodes, then puts up to 2.8 fC into
  vctrl at zero error (H, 0.5 V). H met the relock gain, zero-error and ramp rows at tt
  (7.6 %, 1.56 fC, 3.4 %, 1.31 fC) and cut the dead zone to 64 ps, but narrow_zero_charge_fc went
  from -1.00 to +2.79 fC and pump_offset_sum_ps from 17 to 74 ps (whole pump bench at tt on
  version H, 4.0 CPU minutes).
- An opening and a closing path that differ by one stage either leave a window open at zero error
  (C) or cut the window below the error (B), because the pmos switch needs its gate far down.
  P and Q must cross together at zero error, and the slower final pull-up then provides the
  excess. A separate slow branch for Q and up_idle_early does that (F2, H).
- Tapping the narrow buffer nodes instead, with the copies' gate area (I3), still moved the narrow
  pump by up to 1.5 fC, and its late Q opened the UP switch at zero error at 2.0 V.
- Keeping the copies and driving the switch gates one stage after them (J) leaves the narrow pump
  nearly where it was, but the copies are too weak for the extra load. The UP window then shrinks
  and the dead zone grows to 138 to 289 ps for a gain of 70 to 260 ps.

None of these met the aim while holding every pump row at its present figure, so the design stays
as committed.

## Results

Design as committed, whole pump bench (schematic, runs pump2_relock_1p25 at each corner).

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Latency UP / DN (ps) | 1782 / 1743 | 2529 / 2472 | 1366 / 1341 |
| Delay UP / DN (ps) | 1532 / 1493 | 2279 / 2222 | 1116 / 1091 |
| Bench CPU (minutes) | 4.71 | 4.03 | 4.48 |

The other pump figures match the pump bench note, since the netlist is unchanged. Version H at
ss_hot gives a delay of 1797 / 1815 ps (relock run at 1.25 V alone, hand run lat_H_1p25 under
build/runs/ss_hot, schematic).
The loop's settling run was not repeated, because no version came under 0.8 ns at tt.

## Status

Open. The delay is 1.5 ns at tt against about 0.8 ns, and the best attempt (H) reached 1.17 ns at
the cost of the narrow pump's zero-error charge. With hv gates at 130 to 250 ps a stage, the level
shifter at 0.15 ns to its latch node and 0.36 ns to its output, and about 0.2 ns from switch gate to
charge, 0.8 ns at tt leaves room for about two gates between the latch node and the switch gate.
At ss_hot the level shifter alone takes 0.64 ns to its output (ls_up_rise_s, pump bench at
ss_hot), more than the 0.5 ns aim there, so the level shifter is a bottleneck at that corner
whatever the gating does.

What remains:

- Form the windows in the 1.2 V domain, from ports of the detector that give UP and not DN, and DN
  and not UP, so that each switch gate is one level shifter and one driver away from the detector.
- Take the gating from the latch nodes as in H and rebalance the narrow pump's input buffers for
  the added load, checked at 0.5, 1.25 and 2.0 V.
- Give the model this delay (relock_delay_ps and the narrow pump's own) so that the relock codes are
  designed for the instant at which the charge lands.
