# Logic bench

The logic bench runs faiplace_logic in Icarus through cocotb, closed around the model's plant (model/plant.py). The plant is advanced one reference cycle at a time against the logic's pins and drives fb, osc and wide back into it. Each corner (tt, ss_hot and ff_cold, with the block figures typed into tests/cases/) runs every case in one simulation, and the bench ends with the reset test. `make logic` runs it (benches/run_logic.py) in about 105 CPU seconds.

Sign-off reads the last lines of its output: `failures = N`, `unknown_outputs = N` and the two loop figures relock_settle_max and nstep_settle_max. The figures come from the model's plant and are judged by the model bench, not here. Each failed check is printed on stderr as `fail: CORNER CASE.CHECK: detail`, and the checks of each corner are kept in build/runs/logic/checks_CORNER.json with a per-cycle trace of each case.

## What the bench checks

Every check compares the logic with a rule written down apart from the RTL, with no window of cycles or codes beyond the allowances below.

- **Band search.** The band in SEARCH_SEL must be the one that the search rule picks from the logic's own 16 search counts (nearest SEARCH_WINDOW, the lower band on a tie). No register shows those counts, so the bench reads them from the band search through the simulator. Each count must also be what the plant gives, within one edge, or 16383 where the plant runs fb above two edges a reference cycle.
- **Codes.** ICP, BOOST, K1, K2 and VR read over the bus must lie within half an LSB plus their allowance of the model's exact values, which `model.calibration.exact_codes` computes before rounding from the counts read back over the bus. This is checked after every calibration that ends in lock.
- **Lock and loss of lock.** The bench records the wide flag that the logic sampled in every cycle, replays the detector's rule over those flags, and requires the logic to declare lock and loss on exactly the replayed cycle.
- **Relock timeout.** The feedback must be released on its exact cycle, and every relock output must stay low until the narrow loop has locked.
- **Paused count windows.** A reference pause inside a calibration window must end in cal_fail with the pins and the shadows as they were.

The other checks stay as they were, apart from the two bounds that the registered wide sample moves by one cycle (the relock's lock bound and the loss window of the reference pause).

## Cases

The cases run in this order at every corner, and most carry on from the lock the one before left.

| Case | What is done | Checks |
|---|---|---|
| cold_start_n16, n24, n20 | reset, enable at N = 16, 24 and 20, run to lock | lock within the sequence's bound, band search, codes, bus codes on the pins at engage, gear step, lock cycle |
| rate_change | calibrations at N = 22 and 20, firmware codes for N = 22 from the kept counts, relock request with a write held in the middle | band search and codes of both calibrations, commit in one cycle, held write, preset before engage, lock cycles |
| reference_pause | reference stopped for 100 cycles in lock | loss, relock from the DAC through the preset, loss and lock cycles |
| relock_timeout | relock to VR + 16 with wide held high until the timeout, then wide given back. A second forced relock is interrupted by start calibration, which runs to lock. | timeout cycle, released outputs, STATUS bit 6 and STATE 0x74, narrow lock within its bound, flag cleared by writing 1, start calibration taken, band search and codes of that calibration, lock cycles |
| calibration_pause | three calibrations from lock, the reference paused for 3 cycles in the first fb window, for 8 cycles in the same window, and for 3 cycles in the first delay oscillator window | cal_fail with no lock, pins and shadows unchanged |
| search_tie | ring scaled so that the two bands either side of SEARCH_WINDOW sum to 2 SEARCH_WINDOW + 0.5 counts, band search only | band search |
| calibration_fails | ring scaled below the target | cal_fail, no lock claimed, held in FAIL, codes unchanged |
| writes_and_reset | every refused and accepted write, a reset in the middle of calibration, then a fresh enable | register bank, known outputs after reset, lock cycle |

The reset test (benches/logic/reset_tb.sv) counts the output ports with an unknown bit after reset and prints `unknown_outputs`.

In search_tie the two bands lie a quarter count either side of an exact tie, so their distances from the target differ by half a count. The integer counts then leave the choice to the search's target and its tie rule, which no other case is sure to test.

## Code allowances

The logic rounds each code once, half up, and VR halves away from zero. Before that rounding its value differs from the model's exact value only through integers that were rounded on the way:

- K1_NUM, K2_NUM, ICP_NUM and BOOST_NUM are rounded once, when the constants are written.
- D = D0 D1 / (D0 - D1) is rounded by the divider.
- The shift by SHIFT - 1, followed by adding one and halving, gives exactly round(K) and adds nothing.

A number X rounded to an integer changes a product it enters by at most 1/(2X) of that product. The allowances, in codes, follow from that.

| Code | Allowance | On the plant cases |
|---|---|---|
| K1, K2 | \|K\| (1/(2 K_NUM) + 1/(2 D)) | 0.0006 to 0.0017 |
| ICP | ICP / (2 ICP_NUM) | 0.004 to 0.013 |
| BOOST | BOOST / (2 BOOST_NUM) | 0.004 to 0.013 |
| VR | 0 | 0 |

A K1 rounded down therefore fails wherever the fraction of the exact value exceeds one half by more than about 0.002. At a fraction of exactly one half the two roundings can't be told apart by any allowance above zero. The rule and these bounds are unit tested in tests/test_logic_bench.py, including a K1 rounded down at fractions from 0.51 to 0.99.

## Lock and loss of lock

The bench keeps, for every cycle that the logic was clocked in since its reset, the pins and the wide flag that the logic sampled on the falling edge. Cycles in which the plant stands still repeat the flag of the cycle before, and cycles of a paused reference are left out.

A hunt starts in the cycle in which the relock control enters RELOCK, one cycle before engage rises on the pins. Because the falling-edge sample is registered again on the rising edge, the detector judges each cycle's flag at the second rising edge after that cycle. Lock is therefore declared at edge c + 2, where c is the fourth cycle in a row with wide low since the hunt started. The relock control changes state at that edge, and retake (or locked, after a timeout) shows on the pins one cycle later.

A watch starts in the cycle in which the relock control enters MONITOR. Loss is declared at edge c + 2, where c is the cycle that brings three wide flags into the last eight cycles of the watch, and LOST shows on the state pins one cycle later.

Each hunt and watch is judged on that edge alone. One that ends for another reason (a start of calibration, a new request) must end before the replayed edge. The replay (benches/logic/expect.py) has unit tests with known answers and with flag sequences on which three instead of four quiet cycles, or a threshold of four instead of three, moves the edge.

## Relock timeout and the narrow loop

The relock control moves to NARROW at the 64th edge of a hunt without lock, so engage must fall on the pins exactly 65 cycles after the hunt started. From then until lock, engage, relock, gear, retake, preset, pfd_rst, vr_sel, k1, k2 and boost must all be 0.

The case relocks to a VR 16 codes above the calibrated one, so the delay that the state feedback held differs from its nominal value and the release leaves the narrow loop a phase error. Wide is given back as soon as the timeout shows on the pins. The bound on the narrow loop's lock, counted from then, comes from the model. The model's linear narrow loop (model.loop.sampled with no relock pump, the gear open and the active ICP) starts from the largest step that releasing the delay can leave, which is the larger of delay_max_s and delay_min_s from their nominal value (0.81 to 0.85 ns on the plant cases). The cycles until its phase stays inside the 50 ps lock window are doubled as a margin for what the linear loop leaves out, such as the pumps' compliance and the filter state at the release, and the 5 cycles of lock detection and 2 of pins are added.

| Corner | Active ICP | Bound (cycles) | Lock after wide was given back (cycles) |
|---|---|---|---|
| tt | 27 | 41 | 9 |
| ss_hot | 50 | 23 | 9 |
| ff_cold | 19 | 51 | 24 |

## Paused count windows

The calibration holds its codes for SETTLE + WINDOW cycles only while it counts, so the bench takes a stretch of SETTLE + WINDOW/2 cycles in CALIBRATE with state, band and vr_code unchanged as the middle of a window. It then stops the reference in its low phase for 3 or 8 cycles. fb runs at about one edge a reference cycle in these windows and the delay oscillator at 1.5 to 2.7, so every pause moves the counter's sample past its limit (2 for fb, 5 for osc) and the window must end in FAIL.

| Pause | Window | Cycles after start calibration (tt, ss_hot, ff_cold) |
|---|---|---|
| 3 cycles | first fb window | 5519, 5595, 5443 |
| 8 cycles | first fb window | 5524, 5600, 5448 |
| 3 cycles | first delay oscillator window | 40347, 36161, 44533 |

All nine ended in cal_fail at the end of the paused window, with the pins and the shadows unchanged.

## Results

The bench as committed with this note gave:

| Figure | Value |
|---|---|
| checks | 351 |
| failures | 0 |
| unknown_outputs | 0 |
| relock_settle_max | 37 (tt, reference_pause) |
| nstep_settle_max | 20 (ss_hot and ff_cold, rate_change) |
| CPU time | 104 s |

relock_settle_max was 33 in the bench's run before the registered wide sample and the new checks. It is printed for the model bench and not judged here.

## Slips

Each patch in tests/faults/logic_slips/ plants one slip in the RTL. `make logic-slips` (benches/run_slips.py) copies the project into build/slips/NAME/project, applies the patch with `patch -p1`, runs `make build` and then the logic bench in the copy, and prints which check caught it. The patches are not sign-off faults and are not listed in signoff/faiplace.toml.

We ran it once on commit 5b39b51, with the RTL of the logic's relock timeout change merged. The build or the bench caught five of the six slips. The sixth failed one check at one corner, which we count as a miss of the slip itself (below).

| Slip (patch) | Caught by | Failing check or build message |
|---|---|---|
| search_target_off_by_one: the search's target is SEARCH_WINDOW + 1 | logic bench | search_tie.search_band at all three corners (band 7 against the rule's 6 at tt) |
| k_rounded_down: K1 and K2 rounded down | logic bench | codes_match_model of cold_start_n16 and n24 at all three corners, and of five more calibrations (K2 12 against 12.81 at tt, N = 16) |
| synchroniser_stage_removed: one flip-flop into the reference domain | miss (logic bench at ss_hot only, through BOOST's limit) | relock_timeout.calibration_from_relock_locks at ss_hot (the calibration failed with BOOST 66) |
| k1_active_unreset: no reset on the active K1 code | make build | ERROR: Assertion failed: selection is not empty, on the selection of flip-flops without reset in the logic's synthesis |
| loss_threshold_4: loss after four wide cycles in eight | logic bench | reference_pause.loss_on_cycle at all three corners (edge 138159 against the rule's 138158 at tt) |
| lock_after_three: lock after three quiet cycles | logic bench | lock_on_cycle of every case that locks, at all three corners (edge 41708 against 41709 at tt, cold_start_n16), and relock_timeout.feedback_released at ff_cold |

The missing synchroniser stage shortens the counts' latency by one cycle at both ends of every window. A run without delays has no metastability for the second stage to resolve, so every count of a steady clock comes out as before. Every window now starts one cycle sooner after its codes, and the one failure came from the calibration after the interrupted relock at ss_hot and N = 22. There CAL_PUMP came out 36 instead of 38, BOOST rounded to 66 and the calibration failed. The K rounding slip failed the calibration of rate_change at the same corner and N in the same way (CAL_PUMP 37, BOOST 64), although it does not touch BOOST. We did not trace which edge of cf or CAL_COUNT0 moved in either run. The crossing itself needs a check of its structure or of its timing, such as a formal CDC check of the netlist that counts the flip-flops between each Gray register and the first logic of the reference domain, or the flow's timing report read for the time the first stage has to resolve.

Note that this exposes a margin of the design, not of the bench. At ss_hot and N = 22 the calibrated BOOST is 62.5 (CAL_PUMP 38) against its limit of 63. A CAL_PUMP of 37 or less fails the calibration, and the quantisation of cf and CAL_COUNT0 alone can move CAL_PUMP by two.
