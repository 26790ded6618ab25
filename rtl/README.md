# Logic

faiplace_logic is the digital part of Faiplace. It holds the register block, the start-up sequencer, band search, the gain calibration and the relock control, and it drives every code and switch of the analog blocks. It runs on the rising edge of ref_clk, the 125 MHz reference that the PFD sees, with an asynchronous active-low reset and no latches. Three flip-flops use the falling edge of the same clock (the PFD reset and the lock detector's wide sample), and the wide sample is registered again on the rising edge before any decision is made from it. fb and osc each clock a 14-bit Gray counter of their own, which the reference domain reads through two flip-flops. Every flip-flop has an asynchronous reset.

Every output comes from a flip-flop that is loaded from the active codes, the band search, the calibration or the relock control, so each output follows its source one reference cycle later. The output flip-flops are in the sequencer.

| File | Module | Contents |
|---|---|---|
| faiplace_logic.sv | faiplace_logic | top, the constants and the wiring |
| faiplace_regs.sv | faiplace_regs | registers, shadow and held banks, range checks, status, read data |
| faiplace_sequencer.sv | faiplace_sequencer | states IDLE to FAIL, active codes, relock requests, output flip-flops |
| faiplace_band_search.sv | faiplace_band_search | band search and its counts |
| faiplace_calibration.sv | faiplace_calibration | ring gain, loop gain, delay gain and the codes, the results of every band |
| faiplace_count.sv | faiplace_count | Gray counter, synchroniser and windowed count, one for fb and one for osc |
| faiplace_multiply.sv | faiplace_multiply | shift-and-add multiplier shared by the calibration |
| faiplace_divide.sv | faiplace_divide | restoring divider shared by the calibration, quotient rounded half up |
| faiplace_relock.sv | faiplace_relock | relock control (below) |
| faiplace_lock_detect.sv | faiplace_lock_detect | lock and loss of lock from wide |
| faiplace_cal_constants.svh | | constants of the calibration, written by `python3 -m model.calibration --constants` |

The constants include is read once, in faiplace_logic, and passed down as parameters. Its path is given from the project root, so Icarus and Verilator must be run there (or given `-I` with the root) and read_slang needs `-I .`.

## Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock |
| rst_n | in | 1 | asynchronous reset, active low |
| fb | in | 1 | divider output, clocks the fb counter |
| osc | in | 1 | ref_delay oscillator output, clocks the osc counter |
| wide | in | 1 | PFD flag, sampled on the falling edge |
| reg_addr | in | 5 | register address |
| reg_wdata | in | 8 | write data |
| reg_write | in | 1 | write strobe, one reference cycle a write |
| reg_rdata | out | 8 | the register at reg_addr of the previous cycle |
| bias_en | out | 1 | PTAT currents on (the ring, pump and summer currents stay on when low) |
| nsel | out | 3 | active M - 8 (N = 2M) |
| band | out | 4 | active band |
| icp | out | 7 | narrow pump code, 2 uA a code |
| boost | out | 6 | relock pump code, 64 uA a code |
| ramp | out | 3 | relock pump reference at (8 - ramp)/8 |
| k1, k2 | out | 6 | feedback codes, two's complement |
| vr_code | out | 7 | DAC code for V_R and the filter preset |
| preset | out | 1 | filter held at the DAC |
| pfd_rst | out | 1 | PFD held reset |
| engage | out | 1 | state feedback on, V_R held |
| relock | out | 1 | relock pump on |
| gear | out | 1 | gear switch closed |
| retake | out | 1 | one-cycle pulse, V_R retaken |
| vr_sel | out | 1 | 1 takes V_R from the DAC, 0 from V_C1 |
| force_up | out | 1 | narrow pump forced up, whatever pfd_rst says |
| osc_en | out | 1 | ref_delay closed into its oscillator |
| locked | out | 1 | lock declared |
| cal_fail | out | 1 | the sequencer is in FAIL |
| state | out | 4 | sequencer state |

Register writes are taken at the rising edge that ends the cycle of reg_write. The register map, the shadow and held banks and the status bits are described in the Registers document.

## Sequence

| Code | State | Outputs | Leaves for |
|---|---|---|---|
| 0 | IDLE | bias_en 0, preset 1, pfd_rst 1, vr_code at the active VR, every other output 0 | BIAS when enable rises, after committing the shadows |
| 1 | BIAS | bias_en 1, preset 1, pfd_rst 1, vr_sel 1, active nsel, band, icp and vr_code | SEARCH after 64 cycles |
| 2 | SEARCH | as BIAS, band from the search, vr_code MID_CODE | CALIBRATE, or SEARCH again on start calibration |
| 3 | CALIBRATE | as BIAS, icp ICP_CAL, band, vr_code, preset, force_up, engage, k1 and osc_en from the calibration | RELOCK on success, FAIL on failure, SEARCH on start calibration |
| 4 | RELOCK | bias_en 1, active nsel, band, icp and vr_code, every other output from the relock control | MONITOR and LOST follow the relock control, SEARCH on start calibration |
| 5 | MONITOR | as RELOCK, locked 1 | SEARCH on start calibration |
| 6 | LOST | as RELOCK | RELOCK, through the relock control's preset, in the next cycle |
| 7 | FAIL | as BIAS, cal_fail 1, the codes held before the calibration | SEARCH on start calibration |

Enable low or a soft reset takes every state to IDLE and holds the relock control in reset, and the ring keeps running in IDLE. Start calibration is taken in every state but IDLE, where only enable starts the sequence. It commits the shadows, so NSEL is the target of the calibration, and it first moves any held write into its shadow, because whatever the write waited for has been abandoned. In BIAS the command only commits, and the bias wait runs to its end before the search. In SEARCH the band search is dropped for one cycle and starts again, so CALIBRATE comes one cycle later than after the same command in another state. In CALIBRATE and in every part of RELOCK (preset, hunt, handover, timeout, MONITOR, LOST) the sequencer moves to SEARCH at the next edge.

In RELOCK the relock control leaves reset. It sits in its own PRESET for PRESET_CYCLES (24) cycles, with the filter held at the active VR, V_R tracking the DAC, the PFD reset, and the relock pump warm at its boost code. It is then requested with vr_from_dac set, and engage rises. The sequencer shows RELOCK for the whole relock and handover, and MONITOR and LOST as the relock control reaches them. It also shows RELOCK after a relock timeout, while the relock control sits in NARROW (STATE bits 6:4 read 7).

The state feedback takes V_R at the edge where engage rises, from whichever source vr_sel selects then. A relock whose V_R must come from the DAC therefore always passes through that preset. These are:

- the first relock after calibration;
- a relock request from MONITOR or LOST that changes NSEL, BAND or VR at its commit;
- every relock request after a relock timeout (NARROW);
- the relock after a loss of lock, which follows LOST in the next cycle.

For the last three the sequencer resets the relock control for one cycle, which puts it back in PRESET, and restarts the preset count. The shadows are committed at the edge of the request, so the new N, band, ICP and VR reach the pins at one edge, together with preset, 24 cycles before engage. The relock control latches K1, K2, BOOST and GEAR from the active codes when it is requested at the end of the preset.

A relock request that changes none of NSEL, BAND and VR is a phase step at the same N. It goes straight from MONITOR to RELOCK with vr_from_dac 0, so V_R is the V_C1 held since the last retake. Its commit and the latching of the presets happen at the edge where the relock control enters RELOCK, so the codes reach the pins together with engage.

| Relock | Preset cycles before engage | vr_sel at engage | engage on the pins |
|---|---|---|---|
| after calibration | 24 | 1 | 24 cycles after RELOCK on the state pins |
| new NSEL, BAND or VR | 24 | 1 | 26 cycles after the edge that takes the CTRL write |
| request after a relock timeout | 24 | 1 | 26 cycles after the edge that takes the CTRL write |
| after a loss of lock | 24 | 1 | 25 cycles after LOST on the state pins |
| phase step at the same N | 0 | 0 | 2 cycles after the edge that takes the CTRL write |

A successful calibration writes ICP, BOOST, K1, K2, VR, GEAR (GEAR_REF) and BAND to both the shadows and the active codes. A failed one leaves both as they were and goes to FAIL, where the filter is held at the active VR, the PFD is held reset and no lock is claimed.

## Band search

The filter is held at MID_CODE with the PFD reset, and the active NSEL divides. For each band in rising order the band is set, SETTLE cycles pass, and fb is counted over SEARCH_WINDOW cycles. The band whose count is nearest SEARCH_WINDOW is chosen, the lower band on a tie. A search takes 16 (SETTLE + SEARCH_WINDOW + 1) + 2 = 4370 cycles. The chosen band reads in SEARCH_SEL.

A search count can saturate (see Counters below). It then lies 16127 away from SEARCH_WINDOW, so that band is never chosen unless every band saturated, and its estimate in the calibration falls far below -16, so it is not calibrated either. The search does not fail on it. This happens without any pause at N = 16 in the top bands, which run fb above two edges a reference cycle at MID_CODE (bands 14 and 15 of the tt plant case, 12 to 15 of ff_cold, up to 2.6 edges). Those bands lie far from the target, so the choice is the same as without saturation. A pause in the window of the band that would have been chosen moves the choice to another band, which the calibration then measures in full.

## Calibration

Every measurement sets its codes, waits SETTLE cycles and counts over WINDOW cycles. The outputs follow one cycle after the calibration sets them, and the synchroniser adds three more, so the ring has 12 cycles of settling before its first edge is counted.

| Step | What is done | Result |
|---|---|---|
| 1 | Estimate of each band from its search count (below). A band whose estimate lies in -16 to 143 is reachable. | |
| 2 | Each reachable band in rising order: preset at the estimate clamped to 16 to 111, count (ca), then p1 from ca (below). Counts at p1 - 16, p1 and p1 + 16. | CAL_COUNT0 to CAL_COUNT2, CAL_PRESET = p1 with bit 7 set |
| 3 | The band of the search must have been calibrated, with dR = CAL_COUNT2 - CAL_COUNT0 above 0 and no count at 0. The lock code VR (below) must lie in 0 to 127. | VR |
| 4 | In the band of the search, icp ICP_CAL and the preset at p1 - 16 for SETTLE cycles, then preset off for 2 cycles, force_up for FORCE_CYCLES cycles, then count cf. cf must not be 0, and CAL_PUMP = cf - CAL_COUNT0 must be above 0. The preset returns. | CAL_PUMP |
| 5 | Preset at MID_CODE with vr_sel 1 and engage 0 for SETTLE cycles. Then engage 1, k1 K1_CAL and osc_en 1, and one cycle later the DAC moves to MID_CODE - DELAY_STEP. Count osc, then the same at MID_CODE + DELAY_STEP. engage, k1 and osc_en then return to 0. CAL_DELAY0 must exceed CAL_DELAY1, and CAL_DELAY1 must not be 0. | CAL_DELAY0, CAL_DELAY1 |
| 6 | Arithmetic (below). K1 and K2 must not exceed 31, BOOST must lie in 1 to 63 and ICP in 1 to 127. | ICP, BOOST, K1, K2 |

Any check that fails ends the calibration in FAIL. The results measured up to that point stay readable. Every count the calibration takes (each band's centre and ring counts, cf and the two delay counts) also ends it in FAIL at the end of its window if it saturated, because no ring or delay in range can give 16383. The saturated count is not stored, so a band whose counts were cut short reads as not calibrated.

The arithmetic is integer, with M = NSEL + 8, round(x) = floor(x + 1/2) and `>>>` an arithmetic shift (floor):

```
p0 = MID_CODE + (((SEARCH_WINDOW - search_count) * (WINDOW / SEARCH_WINDOW) * M * CODES_PER_COUNT_Q) >>> 13)
p1 = clamp(preset + (((WINDOW - ca) * M * CODES_PER_COUNT_Q) >>> 13), RING_STEP, 127 - RING_STEP)
VR = p1 + round((WINDOW - CAL_COUNT1) * 2 * RING_STEP / dR), halves away from zero
D = round(CAL_DELAY0 * CAL_DELAY1 / (CAL_DELAY0 - CAL_DELAY1))
K1 = round(K1_NUM * dR * D / 2^SHIFT), K2 = round(K2_NUM * dR * D / 2^SHIFT)
BOOST = round(BOOST_NUM / CAL_PUMP), ICP = round(ICP_NUM / CAL_PUMP), GEAR = GEAR_REF
```

One multiplier and one divider do all of it, one bit a cycle. dR D is refused at 2^22 and above (the width follows K1_NUM, K2_NUM and SHIFT), where K1 and K2 would exceed 63, so the products by K1_NUM and K2_NUM stay 39 bits wide. K1_NUM and K2_NUM must not be negative. The estimate, the centre and the arithmetic add about 40 cycles to each reachable band, 19 to each band out of reach and 220 to the end of the calibration. A cold start at N = 20 on the testbench's ring, with five reachable bands, locks 29 100 cycles after the enable write.

## Counters

The fb and osc counters are binary counters in their own clock domain whose Gray code is held in a register, so one bit moves at a time. The reference domain samples that register through two flip-flops, converts it to binary and adds the change since the previous cycle to the windowed count. The sum equals the difference of the samples taken WINDOW cycles apart, but it stops at 16383 instead of wrapping, so a saturated count is seen as one. The latency is the same at both ends of a window, so a count is exact to one edge.

fb and the delay oscillator run on while the reference pauses, so the first sample after a pause moves by every edge of the pause. Each counter therefore saturates its windowed count when its sample moves by more than LIMIT in one reference cycle:

| Counter | LIMIT | Reason |
|---|---|---|
| fb | 2 | fb stays under 1.7 edges a reference cycle at every preset the calibration counts |
| osc | 5 | ref_delay spans 1.0 to 4.0 ns and the oscillator period is twice the delay, so at most 4 edges fall in a reference cycle, and one more where the two samples straddle edges |

The calibration counts about one fb edge a reference cycle, and 1.5 to 2.7 osc edges in the plant cases of the logic bench, so a pause of 3 cycles or more saturates any of its windows. A pause of 1 or 2 cycles can pass and adds at most 3 edges to counts of 1000 or more.

The counters are reset by rst_n and run freely. In Icarus a reset that is low from time zero has no edge, and a counter whose clock does not run during the reset then stays unknown. A testbench must therefore give rst_n a falling edge, or run fb and osc through the reset.

## Output timing

The relock control's outputs reach the pins one cycle after it sets them, as every other output does. The PFD reset at the pins is a falling-edge flip-flop and follows the relock control's own, so it still falls half a cycle after preset.

Because of that cycle, the PFD is still held reset at the pins during the relock control's first RELOCK cycle, and the lock detector's first two samples would both be taken with the PFD reset. The wide input of the relock control is therefore forced high while its own PFD reset is high, which makes the first sample count as wide. Lock is then declared after one sample taken in reset and three real comparisons, as the relock control does on its own. Each sample is judged at the second rising edge after it (see Relock control below), so RETAKE reaches the pins six cycles after engage with wide low throughout (five for the relock control alone).

## Behaviour at the edges

These follow what a PLL user would expect where the sequence above leaves a choice.

- A soft reset keeps the register bank, enable included. The sequencer then waits in IDLE until enable rises again (write 0, then 1).
- Enable rising in the same write as a soft reset starts the sequence.
- Start calibration is taken in every state but IDLE (see Sequence above). A relock request is taken in MONITOR, LOST and NARROW only. Elsewhere the command is dropped without a flag.
- A relock that has not found lock after 64 hunting cycles releases the state feedback. The relock control goes to NARROW (code 7), where engage, relock, gear, preset, pfd_rst, vr_sel and every code are 0, so the narrow loop acquires alone. relock_timeout (STATUS bit 6) is set as it enters NARROW. The detector keeps counting from RELOCK into NARROW, and four quiet cycles go straight to MONITOR with no retake or ramp. Writes are not held in NARROW, and a relock request there is taken as after a loss of lock, through the preset with V_R from the DAC.
- The automatic relock after a loss of lock commits nothing. Shadows written since the last commit wait for the next relock request. A relock request in the LOST cycle itself commits and relocks from the DAC.
- Writes to CTRL, STATUS and CAL_BAND take effect at once, also during a relock.
- cal_fail and STATUS bit 2 are high exactly while the sequencer is in FAIL. cal_done is set by a successful calibration and cleared when the next one starts, and a soft reset keeps it.
- The active codes and the calibration results are kept through a soft reset and enable low. IDLE shows the active VR on vr_code.
- BIAS, SEARCH, CALIBRATE and FAIL drive vr_sel 1, so V_R follows the DAC, and gear 0.
- The loop-gain step also fails on a forced count of 0 or 16383, as the model does.
- A count of 16383 in any calibration window fails the calibration with the codes unchanged. A saturated search count only takes its band out of the choice (see Band search above).

## Verification

| Check | Command | Result |
|---|---|---|
| lint | `verilator --lint-only -Wall --top-module faiplace_logic rtl/*.sv` | no warning, no waiver |
| synthesis without latch or unreset flip-flop | `make build` (log in build/rtl/faiplace_logic_synth.log) | 8689 cells, 1987 flip-flops, no latch, `check -assert` clean |
| flip-flop without reset fails the build | `pytest tests/test_rtl.py -k missing_reset` | a copy with the active VR unreset stops make build at the logic's synthesis |
| reset test in Icarus | `pytest tests/test_rtl.py -k reset` | unknown_outputs = 0; a mutated copy with the active VR unreset gives 1 |
| testbench in Icarus | `pytest tests/test_rtl.py -k logic_testbench` | 473 passed, 0 failed |
| codes against the model | `pytest tests/test_rtl.py -k codes_match_model` | every code of both calibrations within one LSB of codes_from_counts |
| multiplier and divider | `pytest tests/test_rtl.py -k arithmetic` | 1226 passed, 0 failed |

The testbench (tests/rtl/faiplace_logic_tb.sv) runs the logic on a linear ring with 16 bands, a filter that the preset holds and the forced pump raises, and a delay oscillator whose period grows with k1 times the summer input. It checks:

- the reset value of every register, every range refusal with the value on each side of the limit, and a refused write to each read-only and unused address, with write_error cleared by writing 1;
- a cold start at N = 20: the length of BIAS and SEARCH, the band of the search, which bands were calibrated, every count within one edge of the plant's, and ICP, BOOST, K1, K2, VR, GEAR and BAND against the arithmetic above computed apart from the RTL;
- a rate change whose codes reach the pins at one edge, the edge that starts 24 cycles of preset with pfd_rst high, engage low and vr_sel high at the new VR, and then engage with vr_sel 1;
- a write during that preset, held, flagged and moved into the shadow at MONITOR, a new VR alone that also relocks through the preset, and two writes during a relock, of which the later lands;
- a phase step that goes straight to RELOCK two cycles after the request, with no preset and vr_sel 0, and commits the held write;
- a loss of lock, followed by the preset (a write during it held) and a relock from the DAC at the active VR that commits nothing;
- a relock timeout with wide held high: engage on the pins for exactly 64 cycles, every relock output low after it, STATE 0x74, relock_timeout set and cleared by writing 1, a write that is not held, and a lock six edges after wide falls with no retake;
- a second timeout followed by a relock request, which goes through 24 cycles of preset with V_R from the DAC and commits the shadows;
- start calibration while the relock hunts (committing the write held meanwhile), again in SEARCH (the search restarts) and in CALIBRATE;
- four calibrations with the reference paused inside a count window, for 3 cycles in a band's centre count, 8 cycles in a count of the chosen band, and 3 and 8 cycles in the two delay counts, each with its count saturated and FAIL at the end of that window, the registers and the pins unchanged;
- four calibrations that fail (a ring with no gain, a pump with no effect, a delay that shrinks with the summer input, and a delay gain too small for K1), each ending in FAIL with the codes and shadows kept;
- a calibration at N = 22 from FAIL, start calibration after a timeout (NARROW) and in the ramp of a handover, a soft reset that waits for enable, start calibration in BIAS (commits at once, bias still 64 cycles), and enable low.

The arithmetic testbench (tests/rtl/faiplace_arithmetic_tb.sv) checks the multiplier and the divider at the ends of their operand ranges, on halves that must round up, and on 300 random pairs of each (fixed seed), with the number of cycles each takes.

## Timing before the flow

We mapped the logic by hand onto the kit's slow library (sg13g2_stdcell_slow_1p08V_125C, `synth`, `dfflibmap` and `abc -D 8000` in yosys) and timed it with OpenSTA at 8 ns, with ideal clocks, no wire load and no buffering or sizing. fb was given a 4 ns clock and osc a 2 ns clock, asynchronous to the reference. ABC moved these figures by a few tenths of a nanosecond between netlists that differ in one line, so they are a guide for the flow and not a result. Two groups of paths miss the period:

| Path | Slack |
|---|---|
| a CAL_BAND bit, one flip-flop driving the 16-band selection, to the read data and back to itself | -6.4 ns |
| sequencer phase through the request decode (settled, the shadow comparison, restart) into the relock control's next state and the loads of k1 and k2, through nets of fanout 31 and 41 | -1.6 ns |

The first is a fanout that the flow's buffering removes. The second is a full-cycle path in which the two unbuffered nets take 2.2 ns. The same mapping of the logic before the rising-edge copy of wide gave -2.3 ns on it, so it was there before and is left to the flow.

The falling-edge wide sample now feeds only its copy, with 3.6 ns of slack in the half period, where it went through the detector and the next state to k2 at -2.0 ns before. The other half-cycle paths, into and out of the two PFD reset flip-flops, keep at least 1.5 ns. The osc counter's increment misses a 2 ns clock, the period at the 1.0 ns end of the delay's range, by 0.5 ns on the slow library. The blocks give an oscillator period of 3.2 ns or more at ss_hot, where it meets. The multiplier adds only the width of its multiplicand each cycle, and its own paths meet 8 ns.

## Relock control

faiplace_relock is the part of the logic that acts while the loop relocks. It presets the filter, engages the state feedback, declares lock from the PFD's wide flag, retakes V_R, ramps the feedback codes to zero and then watches for a loss of lock. A relock that finds no lock in 64 cycles releases the feedback and leaves the loop to the narrow loop. It runs on the rising edge of the 125 MHz reference with an asynchronous active-low reset. The lock detector (faiplace_lock_detect) is a module of its own.

Every output comes straight from a flip-flop, so the analog blocks see one clean edge per reference cycle and no glitch from the decoding.

### Ports

| Port | Dir | Width | Meaning |
|---|---|---|---|
| ref_clk | in | 1 | reference clock, rising edge |
| rst_n | in | 1 | asynchronous reset, active low |
| relock_req | in | 1 | relock request, a pulse or a level (its rising edge counts) |
| vr_from_dac | in | 1 | 1 takes V_R from the DAC (new N and band), 0 holds V_C1 (phase step while locked) |
| wide | in | 1 | PFD flag of a cycle whose error exceeds 50 ps |
| k1_preset, k2_preset | in | 6 | feedback codes, two's complement |
| boost_preset | in | 6 | relock pump code |
| gear_step | in | 3 | ramp step at which the gear opens, 0 for the first |
| preset, pfd_rst | out | 1 | filter held at vr and PFD held reset |
| engage, relock | out | 1 | state feedback and relock pump on |
| gear | out | 1 | gear switch closed |
| retake | out | 1 | one-cycle pulse that retakes V_R from the held V_C1 |
| vr_sel | out | 1 | 1 selects the DAC as V_R |
| k1, k2, boost | out | 6 | active codes |
| locked | out | 1 | lock declared and held |
| state | out | 3 | sequencer state (table below) |

The codes are latched from the presets at the start of each relock, so the inputs may change during a relock without effect.

### Sequence

| state | code | preset, pfd_rst | engage, relock | gear | vr_sel | codes | locked |
|---|---|---|---|---|---|---|---|
| PRESET | 0 | 1 | 0, 1 | 1 | 1 | boost preset, k1 and k2 zero | 0 |
| RELOCK | 1 | 0 | 1 | 1 | vr_from_dac | presets | 0 |
| RETAKE | 2 | 0 | 1 | 1 | 0 | presets | 0 |
| SETTLE | 3 | 0 | 1 | 1 | 0 | presets | 0 |
| RAMP | 4 | 0 | 1 | step < gear_step | 0 | ramp table | 0 |
| MONITOR | 5 | 0 | 0 | 0 | 0 | 0 | 1 |
| LOST | 6 | 0 | 0 | 0 | 0 | 0 | 0 |
| NARROW | 7 | 0 | 0 | 0 | 0 | 0 | 0 |

Reset puts the controller in PRESET. pfd_rst follows preset half a cycle later, on the falling edge of the reference. Released on the rising edge, a reference that leads fb would let the next fb edge reach the detector alone, and the pumps would run the wrong way for most of a cycle.

relock is also held high through the preset, and boost follows boost_preset there. The relock pump's mirror gates take tens of nanoseconds to charge once relock and a boost code are applied, and the detector is held reset during the preset, so the pump is warm at the first relock cycle without pumping anything. The codes are still latched at the start of the relock.

The gear is closed during the preset, so its switching charge is taken by the preset rather than by the filter at the start of the relock.

A request moves PRESET, MONITOR, LOST or NARROW to RELOCK at the next rising edge. Requests in the other states are ignored, because the register block holds writes during a relock and its handover. The request is edge-detected, so a level left high starts one relock only. It must come from the reference domain and meet the setup time of the rising edge.

The PFD sets wide during the error pulse around the rising reference edge and clears it just after the falling edge, so wide is sampled on the falling edge. That sample is registered again on the next rising edge, and the detector (lock and loss, the low count and the history) runs from the copy, together with the state of the cycle the sample belongs to. No path from the falling edge then reaches the next state in half a cycle. Each cycle is therefore judged at the second rising edge after it, and lock is declared at the rising edge after the one that ends the fourth cycle in a row with wide low. With wide low from the first relock cycle, RETAKE is entered five cycles after RELOCK, one cycle later than a detector run from the falling-edge sample would give. RETAKE lasts one cycle and asserts retake, and vr_sel drops to 0 at the same edge. The loop then runs with the retaken V_R for two SETTLE cycles (the SETTLE_CYCLES parameter), which lets the deadbeat remove the offset left by the DAC's prediction before the ramp.

The ramp lasts eight cycles. At step i (0 to 7) each code is (7 - i)/8 of its preset, truncated toward zero, so the last step is exactly zero. The gear opens at the step given by gear_step. The model numbers the steps 1 to 8, so gear_step is the model's step minus one. MONITOR follows the last step, which clears engage and relock and asserts locked.

| step i | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| share of the preset | 7/8 | 6/8 | 5/8 | 4/8 | 3/8 | 2/8 | 1/8 | 0 |
| k1 = -13 | -11 | -9 | -8 | -6 | -4 | -3 | -1 | 0 |
| boost = 63 | 55 | 47 | 39 | 31 | 23 | 15 | 7 | 0 |

From a 90 degree step the sequence therefore takes the settling cycles plus 5 for the lock detect, 3 for the retake and settle, and 8 for the ramp.

### Relock timeout

The controller counts its cycles in RELOCK. If lock has not been found at the 64th rising edge after entering RELOCK (the HUNT_CYCLES parameter), it moves to NARROW at that edge. A lock found at that same edge wins. NARROW releases the state feedback: engage, relock and gear go low, k1, k2, boost and ramp go to 0, the PFD stays out of reset, and vr_sel goes to 0, so V_R tracks V_C1 as in MONITOR. The loop acquires as the narrow loop alone, which its tri-state detector always does in the end.

The detector keeps hunting through NARROW without restarting its count, so quiet cycles at the end of RELOCK count towards lock in NARROW. Four quiet cycles move the controller straight to MONITOR with locked high. There is no retake or ramp, because the feedback is already off. A request in NARROW starts a new relock, its own cycle does not count towards the new lock, and V_R is taken from the DAC whatever vr_from_dac says, as after a loss of lock.

### Loss of lock

In MONITOR the last eight wide samples are kept, starting empty at the entry. Three wide cycles among them clear locked and move the controller to LOST at the second rising edge after the third of them, where the feedback stays off and the loop runs as the narrow loop until the next request.

After a loss of lock V_R must come from the DAC at the calibrated code, never from the held V_C1, because V_C1 is then not a lock voltage and retaking it would steer the deadbeat to the wrong frequency. The controller enforces this: a relock requested from LOST or NARROW, or on the cycle where the loss is declared, sets vr_sel to 1 whatever vr_from_dac says.

vr_sel set at the request is not enough on its own. The state feedback takes V_R when engage rises, and engage rises at the same edge as vr_sel, so V_R is still the V_C1 it tracked since the last retake. In faiplace_logic the relock after a loss of lock, every relock after a timeout, and every relock to a new N, band or VR, therefore starts from PRESET, where V_R tracks the DAC (see Sequence above).

### Verification

| Check | Command | Result |
|---|---|---|
| testbench in Icarus | `pytest tests/test_rtl.py -k test_testbench` | 841 passed, 0 failed (SETTLE_CYCLES 2), 826 passed, 0 failed (SETTLE_CYCLES 1) |
| synthesis without latch or unreset flip-flop | `make build` (log in build/rtl/synth.log) | 480 cells, 70 flip-flops, every one with an asynchronous reset, no latch, `check -assert` clean |
| lint | `verilator --lint-only -Wall --top-module faiplace_relock rtl/*.sv` | no warning |
| sequence through d_cosim | `python3 benches/cosim/run_cosim.py` | every figure as expected |

The testbench checks every output on every cycle of ten relocks: from preset with a run of three low cycles that must not count, after a loss of lock with negative codes at the ends of their range, a phase step with a second request during the hunt, a level request held through lock, a request on the cycle of a loss, a timeout whose last quiet cycles carry into NARROW and lock it at edge 65, a lock at edge 64 that wins over the timeout, a timeout followed by a request in NARROW after three quiet cycles that must not count, and a reset in the middle of the ramp. The ramp is compared with integer division and with the typed-in table above. Loss of lock is checked with three wide cycles spread over nine cycles, which must keep lock, and over eight, which must lose it at that exact cycle. Any unknown output after reset counts as a failure, and a watchdog of 2000 reference cycles fails a scenario that stalls. The bench ends with the line `N passed, N failed`.

### Co-simulation in ngspice

benches/cosim/build.py compiles rtl/*.sv with Icarus into a .vvp (`python3 benches/cosim/build.py FOLDER`) and its controller_text function returns the deck lines that place the controller in a transistor deck:

```python
import build  # benches/cosim on sys.path
vvp = build.build(folder)
deck += build.controller_text(vvp, k1=14, k2=10, boost=31, gear_step=4, vr_from_dac=1, dvdd=dvdd,
                              ref="xpll.ref_out", wide="wide", relock_req=None, request_at=48e-9)
```

The inputs ref, wide and relock_req are analog nodes at dvdd levels, bridged at dvdd/2. With relock_req None the snippet makes its own level request at request_at. With rst_n None it holds its own reset until reset_release. The presets are tied to XSPICE pull-ups and pull-downs, and gear_step is given in the model's numbering (1 to 8). The outputs are analog nodes named as the block ports (preset, pfd_rst, engage, relock, gear, retake, vr_sel, k1_5 to k1_0, k2_5 to k2_0, boost5 to boost0, locked) and relock_ctl_state2 to relock_ctl_state0.

- The controller should be clocked by the reference that the PFD sees (ref_out, reachable as xpll.ref_out in the loop deck). The PFD clears wide about 0.2 ns after the falling edge of that reference, just after the controller has sampled it. By that timing, a controller clocked by ref_in misses a cycle whose error pulse starts more than 4 ns after the ref_in edge (ref_delay near the top of its range with fb late).
- The ivlng shim maps the Verilog ports in declaration order, inputs and outputs apart, each vector MSB first. build.INPUTS and build.OUTPUTS keep that order.
- Both adc_bridge thresholds sit at dvdd/2. A band between them would pass X to Icarus, and a clock that goes through X counts two rising edges.
- The reset must stay low over at least one rising reference edge. A reset that is low from time zero is not seen by Icarus as an edge, so the flip-flops are cleared only by the first rising edge under reset. Until that edge every output bridge sits at 0 V, preset included.
- An X in Icarus does not reach the bridges as out_undef. With the reset released before the first edge, vr_sel stayed X in Icarus and showed 0 V in ngspice. Unknown outputs are therefore caught in the Icarus testbench, not in ngspice.
- The controller output delay is 150 ps, the input bridges add 10 ps, and the outputs switch in 50 ps. All outputs switch at the same instant, so they share their breakpoints.

The controller adds about 2 analog time points per reference cycle. The 41-cycle run below, with a 100 ps print step, has 4151 time points, and the same sources without the controller have 82 fewer. run_cosim.py prints this as cosim_added_points_per_cycle and fails above 4. Two hand runs of the same deck, which run_cosim.py does not repeat, checked the delay and step rejection. With a 1 ns maximum step, a 1 ps d_cosim delay gave the same sequence with 5% more time points than the 150 ps delay, and no warning, so the delay is chosen as a clock-to-output time and not for the solver. With a stiff diode load that rejected 10759 of 42541 time points, the sequence was unchanged and no warning was printed.

run_cosim.py runs 41 reference cycles with two relocks and a loss of lock between them, decodes every output at the middle of each cycle and compares it with the state table above.

| Figure | Value |
|---|---|
| cosim_relock_start_cycle | 4 |
| cosim_retake_cycle | 14 |
| cosim_ramp_start_cycle | 17 |
| cosim_gear_open_step (model numbering) | 4 |
| cosim_locked_cycle | 25 |
| cosim_lost_cycle | 32 |
| cosim_relock_after_loss_vr_sel | 1 |
| cosim_output_mismatches | 0 |
| cosim_added_points_per_cycle | 2 |
