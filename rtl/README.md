# Relock control

faiplace_relock is the part of the logic that acts while the loop relocks. It presets the filter, engages the state feedback, declares lock from the PFD's wide flag, retakes V_R, ramps the feedback codes to zero and then watches for a loss of lock. It runs on the rising edge of the 125 MHz reference with an asynchronous active-low reset. The lock detector (faiplace_lock_detect) is a module of its own so that the full controller can reuse it.

Every output comes straight from a flip-flop, so the analog blocks see one clean edge per reference cycle and no glitch from the decoding.

## Ports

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

## Sequence

| state | code | preset, pfd_rst | engage, relock | gear | vr_sel | codes | locked |
|---|---|---|---|---|---|---|---|
| PRESET | 0 | 1 | 0, 1 | 1 | 1 | boost preset, k1 and k2 zero | 0 |
| RELOCK | 1 | 0 | 1 | 1 | vr_from_dac | presets | 0 |
| RETAKE | 2 | 0 | 1 | 1 | 0 | presets | 0 |
| SETTLE | 3 | 0 | 1 | 1 | 0 | presets | 0 |
| RAMP | 4 | 0 | 1 | step < gear_step | 0 | ramp table | 0 |
| MONITOR | 5 | 0 | 0 | 0 | 0 | 0 | 1 |
| LOST | 6 | 0 | 0 | 0 | 0 | 0 | 0 |

Reset puts the controller in PRESET. pfd_rst follows preset half a cycle later, on the falling edge of the reference. Released on the rising edge, a reference that leads fb would let the next fb edge reach the detector alone, and the pumps would run the wrong way for most of a cycle.

relock is also held high through the preset, and boost follows boost_preset there. The relock pump's mirror gates take tens of nanoseconds to charge once relock and a boost code are applied, and the detector is held reset during the preset, so the pump is warm at the first relock cycle without pumping anything. The codes are still latched at the start of the relock.

The gear is closed during the preset, so its switching charge is taken by the preset rather than by the filter at the start of the relock.

A request moves PRESET, MONITOR or LOST to RELOCK at the next rising edge. Requests in the other states are ignored, because the register block holds writes during a relock and its handover. The request is edge-detected, so a level left high starts one relock only. It must come from the reference domain and meet the setup time of the rising edge.

The PFD sets wide during the error pulse around the rising reference edge and clears it just after the falling edge, so wide is sampled on the falling edge and used at the next rising edge. Lock is declared at the rising edge that has seen four cycles in a row with wide low. With wide low from the first relock cycle, RETAKE is therefore entered four cycles after RELOCK. RETAKE lasts one cycle and asserts retake, and vr_sel drops to 0 at the same edge. The loop then runs with the retaken V_R for two SETTLE cycles (the SETTLE_CYCLES parameter), which lets the deadbeat remove the offset left by the DAC's prediction before the ramp.

The ramp lasts eight cycles. At step i (0 to 7) each code is (7 - i)/8 of its preset, truncated toward zero, so the last step is exactly zero. The gear opens at the step given by gear_step. The model numbers the steps 1 to 8, so gear_step is the model's step minus one. MONITOR follows the last step, which clears engage and relock and asserts locked.

| step i | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| share of the preset | 7/8 | 6/8 | 5/8 | 4/8 | 3/8 | 2/8 | 1/8 | 0 |
| k1 = -13 | -11 | -9 | -8 | -6 | -4 | -3 | -1 | 0 |
| boost = 63 | 55 | 47 | 39 | 31 | 23 | 15 | 7 | 0 |

From a 90 degree step the sequence therefore takes the settling cycles plus 4 for the lock detect, 3 for the retake and settle, and 8 for the ramp.

## Loss of lock

In MONITOR the last eight wide samples are kept, starting empty at the entry. Three wide cycles among them clear locked and move the controller to LOST, where the feedback stays off and the loop runs as the narrow loop until the next request.

After a loss of lock V_R must come from the DAC at the calibrated code, never from the held V_C1, because V_C1 is then not a lock voltage and retaking it would steer the deadbeat to the wrong frequency. The controller enforces this: a relock requested from LOST, or on the cycle where the loss is declared, sets vr_sel to 1 whatever vr_from_dac says.

## Verification

| Check | Command | Result |
|---|---|---|
| testbench in Icarus | `pytest tests/test_rtl.py -k testbench` | 340 passed, 0 failed |
| synthesis without latch | `yosys -p 'read_slang rtl/*.sv; synth -top faiplace_relock'` | 62 flip-flops, no latch, `check -assert` clean |
| lint | `verilator --lint-only -Wall --top-module faiplace_relock rtl/*.sv` | no warning |
| sequence through d_cosim | `python3 benches/cosim/run_cosim.py` | every figure as expected |

The testbench checks every output on every cycle of six relocks: from preset with a run of three low cycles that must not count, after a loss of lock with negative codes at the ends of their range, a phase step with a second request during the hunt, a level request held through lock, a request on the cycle of a loss, and a reset in the middle of the ramp. The ramp is compared with integer division and with the typed-in table above. Loss of lock is checked with three wide cycles spread over nine cycles, which must keep lock, and over eight, which must lose it at that exact cycle. Any unknown output after reset counts as a failure, and a watchdog of 1000 reference cycles fails a scenario that stalls. The bench ends with the line `N passed, N failed`.

## Co-simulation in ngspice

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
| cosim_retake_cycle | 13 |
| cosim_ramp_start_cycle | 16 |
| cosim_gear_open_step (model numbering) | 4 |
| cosim_locked_cycle | 24 |
| cosim_lost_cycle | 31 |
| cosim_relock_after_loss_vr_sel | 1 |
| cosim_output_mismatches | 0 |
| cosim_added_points_per_cycle | 2 |
