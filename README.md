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
 relock control (SystemVerilog): preset, engage, lock detect, V_R retake, code ramp, gear
 bias -> currents for every analog block
```

## Results

Every figure below is from the schematic (transistors), or from the model where it says so. The
runs are the benches of `signoff run signoff/faiplace.toml` at each corner (tt 27 C, ss_hot 125 C at
2.375/1.14 V, ff_cold -40 C at 2.625/1.26 V), whose figures land in build/signoff/faiplace/report.json.
The loop figures come from the two runs that stand in for the whole transistor loop (see
doc/notes/loop_run_time.md). signoff/pending lists every row that is not met or not built.

| Row | Limit | tt | ss_hot | ff_cold | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.5 V | at most 2.0 GHz | 1.60 | 1.48 | 1.71 | ring bench |
| Highest frequency, band 15 at 2.0 V | at least 3.0 GHz | 5.40 | 4.34 | 6.69 | ring bench |
| Least band overlap | at least 15 % | 67.1 | 60.9 | 74.5 | ring bench |
| Divider chain miscounts, M = 8 to 12 up to the top band | 0 | 0 | 0 | 0 | divider bench |
| Gear charge into vctrl | under 1 fC | 0.49 | 0.65 | 0.62 | relock bench |
| Gear charge into vc1 | under 10 fC | 1.82 | 1.68 | 2.47 | relock bench |
| Divided phase residual, last 8 of 80 cycles (lock) | at most 15 ps | 1.56 | 208 | 7.49 | loop bench, settling run |
| Cycles to settle within 15 ps from 90 degrees | at most 24 | 61 | not settled | 70 | loop bench, settling run |
| Model against transistors on the step | at most 20 % | 59.8 | 87.2 | 106 | loop bench, settling run and model |
| Ring cycles per fb period, N = 20 | 20 | 20 | 20 (earlier short run) | not run | loop bench, short run |
| Filter charge with the sign of the error | every cycle over 20 ps | 11 of 11 | not run | not run | loop bench, short run |
| Power, buffers and lane loads driven | at most 60 mW | 47.0 | | | loop bench, short run |

The loop figures come from hand runs of the loop bench's runs (benches/run_loop.py) with the block
figures of a whole hand run of the bench at each corner. The settling run has the ring and dividers as
the oscillator fitted to the ring bench and every other block on transistors, and runs 80 reference
cycles after a 24-cycle preset. The short run has every block on transistors and is released after a
20-cycle preset into the state the relock control holds in lock. Sign-off runs the short run at tt
only. The ss_hot count comes from an earlier version of the short run, which released the loop into
a relock with zero codes. The two runs take about 40 and 45 minutes of CPU at tt.

The relock does not yet behave as a deadbeat. At tt it rings with a period of about five cycles,
because the state feedback drives the delay to the top of its 4 ns range in the third cycle, and the
code ramp then puts charge of the wrong sign into vc1, so the handover leaves a 0.5 ns excursion that
the narrow loop removes by cycle 61. At ff_cold the same excursion is 2 ns. At ss_hot the relock pump's
charge drains from vc1 within each cycle and the loop pulls in only at the narrow loop's rate (see the
notes in doc/notes/).

Rows that have no bench yet (phase spacing, jitter, reference spur, N step, firmware, logic bench and
flow) stand in signoff/pending with their reasons.

## Set-up

The project runs on a Linux machine with these tools on the PATH:

| Tool | Used for |
|---|---|
| ngspice 45 with OSDI | every transistor bench |
| IHP SG13G2 kit in $PDK_ROOT/ihp-sg13g2 | models and the compiled OSDI devices |
| Icarus Verilog (iverilog, vvp) | the relock control in d_cosim and its testbench |
| Verilator | lint of the relock control in make test |
| Yosys with read_slang built in | synthesis check of the RTL |
| signoff | the project's sign-off (see below) |
| GNU make, gcc, Python 3.11 | build, d_cosim's bridge, benches and model |

The Python packages, with the lowest versions that work, are in requirements.txt:

    python3 -m pip install -r requirements.txt

`.ci/run --check` installs what is missing and checks every tool without running anything else.

## Running it

Each bench runs at one corner (tt, ss_hot or ff_cold, and the crossings ss_cold and ff_hot_low by
hand), for example:

    make loop CORNER=tt
    make short CORNER=ff_cold
    make relock CORNER=ss_hot

The tests (model, measurements, relock control) run with:

    make test

`make model-sweeps` runs the model's design-review sweeps (doc/model_sweeps.md), and
`make crossings` runs the block benches at the two crossings (doc/crossings.md).

`.ci/run` installs what the project uses, builds the relock control, runs `make test`, then
`signoff run` on each configuration in signoff/, prints signoff/pending, and prints its wall and CPU
time.

## Sign-off

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`). It runs
the benches at the typical, slow and fast corners and holds each figure to the specification. Its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the list of open items in signoff/pending, which CI prints.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf block a file, and the top level faiplace_pll.spice |
| benches/ | ngspice benches and their runners, fixtures and behavioural stand-ins |
| rtl/ | relock control in SystemVerilog |
| model/ | sampled loop model (numpy, scipy, python-control) |
| measure/ | edge, phase, settling and power measurements |
| tests/ | pytest tests and the relock control's testbench |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | datasheet, design review and design notes |
