# Faiplace

Faiplace is an integer-N charge-pump PLL for the receiver macro of a four-lane serial link on IHP SG13G2.
It multiplies a 125 MHz reference by N = 16 to 24, in steps of 2, to 2.0 to 3.0 GHz and hands eight
phases, 45 degrees apart, to the samplers of the four lanes. The oscillator is a four-stage
differential HBT CML ring with a switched MIM band bank. In lock the loop is a plain third-order
charge-pump loop with a 6.25 MHz unity-gain bandwidth and 60 degrees of phase margin. On a rate change
a deadbeat state feedback relocks it within a few reference cycles: a relock pump charges C1, a
sample-and-hold takes V_C1 and V_C2 once per reference cycle, and a gm summer moves the reference edge
that the detector sees through a current-starved delay. All three sampled poles sit at the origin, and
the feedback codes ramp to zero over eight cycles once lock is detected.

```
 ref_in -> ref_delay -> pfd -> level_shifter -> charge_pump -+- narrow -> vctrl -+   loop_filter
              ^          ^                                   +- relock -> vc1    |
              |          fb <- tspc_div23 x2 <- cml_to_cmos <- cml_div23 <- cml_div2 <- tap_buffer 0
              |                                 cmos_to_cml -> (modulus back to cml_div23)
              +-- state_feedback (S/H of vc1 and vctrl, gm summer against V_R) <- vref_dac
 vctrl -> ring_vco -> tap_buffer x4 -> lane_buffer x16 -> lanes
 logic (SystemVerilog): registers, start-up sequencer, band search, calibration, relock control
 bias -> currents for every analog block
```

## Results

Every figure below comes from the CI run of commit 6438472 (`signoff run signoff/faiplace.toml`
in .ci/run on a clean clone, 22 December 2026), read from each bench's printed figures under
build/signoff/faiplace/spec/. All are from the schematic (transistors with estimated wire loads), except
the N step, which comes from the model with block figures measured on the schematic at the same corner,
the calibration's design values, which are the model's on those block figures, and the jitter, which is an estimate from the ring's impulse sensitivity and the .noise of the blocks,
shaped by the model's narrow loop. The corners are tt (27 C), ss_hot (125 C, 2.375 V and 1.14 V) and
ff_cold (-40 C, 2.625 V and 1.26 V). signoff/pending lists every row that is not met or not built,
with its cause.

| Row | Limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Lowest frequency, band 0 at 0.5 V (GHz) | at most 2.0 | 1.49 | 1.28 | 1.73 |
| Highest frequency, band 15 at 2.0 V (GHz) | at least 3.0 | 4.77 | 3.78 | 5.87 |
| Least band overlap (%) | at least 15 | 71.8 | 68.6 | 75.5 |
| Least span of the bands in use (MHz) | at least 450 | 567 | 484 | 804 |
| Ring gain at the lock point, N = 20 (MHz/V) | at least 300 | 601 | 477 | 738 |
| Divider chain miscounts, M = 8 to 12 up to the top band | 0 | 0 | 0 | 0 |
| Shortest and longest delay, largest codes (ns) | 1.0 to 4.0 | 1.37 / 3.01 | 1.60 / 3.28 | 1.17 / 2.73 |
| Summer offset at the handover (mV) | within 1 | 0.018 | 0.007 | -0.027 |
| Preset within 10 mV of V_R (ns) | at most 80 | 36.5 | 48.6 | 27.5 |
| Gear charge into vctrl (fC) | at most 1 | 0.39 | 0.50 | 0.52 |
| Relock pump gain, 0.5 and 2.0 V against 1.25 V (%) | within 10 | +7.0 | -7.4 | +7.9 |
| Relock pump charge at zero error (fC) | within 4 | 0.002 | 0.007 | 0.002 |
| Narrow pump charge at zero error (fC) | within 0.25 | -1.00 | -3.18 | +1.48 |
| Relock pump dead zone (ps) | at most 30 | 100 | 189 | 76 |
| Current in lock: narrow pump, bias, DAC (mA) | at most 0.9 | 1.30 | 1.25 | 1.38 |
| Divided phase residual after the 90 degree relock (ps) | at most 15 | 1606 | 1643 | 1738 |
| Cycles to settle within 15 ps from 90 degrees | at most 24 | not settled | not settled | not settled |
| Model against transistors on the step (%) | at most 20 | 113 | 110 | 131 |
| Ring cycles per fb period, short run | 20 | 20 | 20 | 20 |
| Every judged cycle corrected with the error's sign | 1 | 0 | 1 | 1 |
| Judged cycles of the rarer sign | at least 3 | 5 | 4 | 5 |
| Power in lock, lanes driven (mW) | at most 60 (tt) | 43.1 | 36.8 | 51.7 |
| N step 20 to 22, cycles to 1 % (model) | at most 16 | 24 | 23 | 22 |
| Jitter, 10 kHz to 62.5 MHz, estimate (ps rms) | at most 8 | 4.38 | 4.61 | 4.08 |
| Reference spur (dBc) | at most -32 | -45.6 | -44.2 | -43.7 |
| Calibration's forced step, capacitance it sees against the model's C1 + C2 (pF) | none | 3.46 / 3.50 | 3.77 / 3.82 | 3.16 / 3.19 |
| Calibration's BOOST from that step, against the model's design (code) | 1 to 63, within 20 % | 31 / 27.1 | 47 / 37.0 | 25 / 21.8 |
| Calibration's ICP from that step, against the model's design (code) | 1 to 127, within 20 % | 25 / 19.95 | 37 / 24.6 | 20 / 17.8 |

The logic bench has no corner. It runs the RTL in Icarus, through cocotb, around the model's plant
with the block figures of tt, ss_hot and ff_cold (the CI sign-off run of b799d57, typed into
tests/cases/), and it ends with the reset test. It checks the codes against the model's unrounded
values from the same counts, the band of the search exactly, and lock and loss of lock on the cycle
replayed from the wide flags it recorded (doc/logic_bench.md). The loop figures it prints come from
the model's plant, and the model bench's rows judge the same dynamics.

| Logic bench | Limit | Figure |
|---|---|---|
| Failed checks (cold starts at N = 16, 20 and 24, rate change, reference pause, relock timeout, reference paused in a count window, search tie, calibration that can't succeed, writes out of range, reset in calibration) | 0 | 0 |
| Outputs unknown after reset, Icarus | 0 | 0 |
| Comparisons to stay within 15 ps after the relock's release, worst case (model's plant) | 24, not judged here | 37 |
| Cycles to 1 % of the step from N = 20 to 22, worst corner (model's plant) | 16, not judged here | 20 |

The loop figures come from the loop bench's two runs. The settling run has the ring and dividers as the
oscillator fitted to the ring bench and every other block on transistors, and runs 32 reference cycles
after a 90 degree reference step. The short run has every block on transistors, starts in the lock
state and runs ten reference cycles, in which the reference steps from a lag of fb to a lead. Power is
stated at tt. The run ended SIGNOFF OPEN: every row that failed is on the open list, and the three
planted faults were caught (the summer limit fault by delay_high_limit, the narrow pump fault by
ref_spur, the logic's commit fault by logic_bench). CI took 39.7 minutes and 163 CPU minutes on 8
cores, under the 200 CPU minutes that a 2-core machine allows.

The calibration rows come from the model bench's calibration run. It puts calibration step 4 on
transistors (bias, DAC, ref_delay, detector, level shifters, charge pump, loop filter and state
feedback as the top level wires them, relock low), and the vctrl step goes through the ring bench's
curve to CAL_PUMP and through the logic's constants to BOOST and ICP. The step used to spread over
the relock dump node's 8 pF, which Xrdz_n and Xrdz_p held on vc1 while relock was low, so BOOST came
out 108, 158 and 82 and every calibration would have ended in FAIL (hand runs before the fix,
doc/notes/calibration_dump_capacitance.md). rdump has left vc1, and the model's C1 now includes the
pump's vc1 port (236 fF at tt) and the summer's input. BOOST at ss_hot and ICP at tt and ss_hot are
still more than 20 % high, because the forced pulse drives vctrl past the narrow pump's compliance
through R1, and the calibration constants still come from the reference plant of b799d57
(signoff/pending). Between the CI runs of 790b5ba and 6438472 the pump's change moved the model's C1
by 9 %, which moved the model's relock, N step, jitter and spur and the model's agreement at tt, and
the settling run's residual moved by up to 150 ps, still unsettled. The pump's rows are unchanged but
for the lock current (8 uA more).

The 90 degree relock does not settle at any corner yet. The divided phase rings with a period of five
to seven cycles and about 1.5 ns. The relock pump's charge reaches vc1 1.1 to 2.3 ns after the
detector decides (relock_delay_ps of the pump bench, ff_cold to ss_hot), so it lands around the hold
instant, and the held value lags vc1 by most of a cycle's move. In the model the ring dies out once
that delay is under about 0.8 ns at tt and 0.5 ns at ss_hot. Poles placed off the origin and
fourteen variants of the relock pump's gating were tried and are recorded
(doc/notes/relock_limit_cycle.md, doc/notes/relock_pump_latency.md). The gated relock pump's dead
zone (76 to 189 ps) also leaves every error under it to the narrow pump, which raises the model's N
step from 6 to 22 to 24 cycles.

A relock that has not declared lock after 64 reference cycles now releases the state feedback and lets
the narrow loop acquire alone, and STATUS bit 6 (relock_timeout) says so. On transistors at tt the
narrow loop alone, run as after a relock timeout but with relock and boost low from the start, so
without the charge that their fall puts into vc1 at a real timeout, acquires the settling run's 90
degree step and stays within 15 ps from cycle 45, as the model's narrow loop does on the same block
figures (`make narrow`, a hand run on the schematic outside CI at d9557ef,
doc/notes/narrow_acquisition.md).

Rows that have no bench yet (phase spacing, firmware and flow) stand in signoff/pending with their
reasons.

## Set-up

The project runs on a Linux machine with these tools on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every transistor bench |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | models and the compiled OSDI devices |
| Icarus Verilog (iverilog, vvp) | the relock control in d_cosim, the logic's testbenches, the logic bench (through cocotb) and the reset test |
| Verilator | lint of the logic in make test |
| Yosys with read_slang built in | synthesis of the logic in make build, which fails on a latch |
| signoff | the project's sign-off (see below) |
| GNU make, gcc, Python 3.11 | build, d_cosim's bridge, benches and model |

The Python packages, with the lowest versions that work, are in requirements.txt:

    python3 -m pip install -r requirements.txt

`.ci/run --check` first installs what is missing: the Debian package of any tool that is not on the
PATH, through apt-get, and the packages of requirements.txt, through pip. It then checks every tool
and runs nothing else. signoff has no package, so a machine without it fails the check.

## Running it

The loop and model benches take the longest, about 19 and 12 CPU minutes at one corner, because they
run the block benches before their own runs. A new user should start with the logic bench and the
block benches below, which take a few minutes each. Each bench runs at one corner (tt, ss_hot or
ff_cold, and the crossings ss_cold and ff_hot_low by hand) and prints its figures as name = value
lines, for example:

    make relock CORNER=ss_hot

| Bench | Command | CPU minutes at tt | What it prints |
|---|---|---|---|
| logic | `make logic` | 2.0 | failed checks and unknown outputs after reset, relock and N step settling on the model's plant |
| ring | `make ring` | 3.6 | band ends, overlap and span, ring gain at the lock point, start-up time, saturation margin, lane swing |
| relock | `make relock` | 3.6 | R1, R1a, C1, C2, gear charge, delay range and slopes against the codes, summer offset, preset settling |
| divider | `make divider` | 3.8 | miscounts for M = 8 to 12, modulus setup slack, saturation margin, largest Vce |
| pump | `make pump` | 6.4 | pump gains and zero-error charges, dead zones, wide flag, current in lock, relock latency |
| model | `signoff sim signoff/faiplace.toml model --corner tt` | 14.1 | relock and N step settling on the model, codes, jitter estimate, reference spur, the calibration's forced step on transistors and the BOOST and ICP it gives |
| loop | `make loop` | 17.3 | settling run residual and cycles, agreement with the model, short run counts, corrections and power |

The logic and loop benches' CPU minutes come from the CI sign-off run of 6438472 (the logic bench's
cpu_seconds of 119.0, all three plant cases in one run, and the loop bench's cpu_minutes). The model
bench's are the 11.5 of its note and the 2.6 that its calibration step took in the same CI run
(cpu_minutes_calibration). The others
are those recorded in the notes, each from its own run on the schematic: the ring bench (doc/notes/ring_bench_cpu.md), the relock bench (doc/notes/relock_results.md, 214 s),
the divider bench (doc/notes/divider_chain_results.md), the pump bench (doc/notes/pump_bench.md),
and the model bench on the copy with the planted narrow pump fault (doc/notes/faults.md). They vary by up to a half with
the load on the machine. The logic bench has no corner. It runs the RTL in Icarus, through cocotb,
around the model's plant with the block figures of tt, ss_hot and ff_cold, and ends with the reset
test.

The loop bench's two runs can also run alone, each after the same block stage. In the run of
6438472 the short run took 10.0 of the loop bench's 17.3 CPU minutes at tt. `make narrow` runs the
settling run's step with the state feedback released, as after a relock timeout but with relock and
boost low from the start, so without the charge that their fall puts into vc1 at a real timeout, for
192 cycles (about 22 CPU minutes at tt).

    make short CORNER=ff_cold
    make settling CORNER=tt
    make narrow CORNER=tt

The tests (model, measurements, logic) run with:

    make test

`make logic-slips` runs the logic bench on six planted slips of the RTL, each in a scratch copy, and
prints which check caught each (about 9 minutes, doc/logic_bench.md).

`make model-sweeps` runs the model's design-review sweeps (doc/model_sweeps.md), and
`make crossings` runs the block benches at the two crossings (doc/crossings.md).

`.ci/run` installs what the project uses, builds and synthesises the logic, runs `make test`, then
`signoff run` on each configuration in signoff/, prints signoff/pending, and prints its wall and CPU
time.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at the typical, slow and fast corners and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which CI prints. Sign-off also plants the
three faults in tests/faults/ (a slip in the summer limit, one in the narrow pump and one in the
logic's commit of the shadow registers) in a copy of the project and requires the relock bench, the
model bench and the logic bench to catch them (doc/notes/faults.md).

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the top level faiplace_pll.spice |
| benches/ | ngspice benches and their runners, fixtures and behavioural stand-ins |
| rtl/ | the logic in SystemVerilog: registers, sequencer, band search, calibration, relock control |
| model/ | sampled loop model (numpy, scipy, python-control) |
| measure/ | edge, phase, settling and power measurements |
| tests/ | pytest tests, the logic's testbenches, the logic bench's plant cases (tests/cases/), the planted faults (tests/faults/) and the logic's planted slips (tests/faults/logic_slips/) |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review and design notes |
