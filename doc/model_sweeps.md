# Model sweeps

The sampled loop model runs the relock cycle by cycle on a grid of 200 steps a reference cycle. It
holds the relock pump into vc1, the narrow pump into vctrl, the R1-C1-C2 filter with its gear, the
sample-and-hold at its measured instant after ref_out, the summer and the delay curve with its
limits, and the relock control's lock detect, V_R retake, three hold cycles, eight-step code ramp
and gear opening. The codes are those that calibration would write: the deadbeat gains from
Ackermann's formula on the sampled plant, rounded to the nearest codes and then moved by at most one
LSB each to the least pole radius.

Every figure in this document comes from the model. The block figures that the model reads come from
the schematic, measured by the model bench, which writes build/runs/CORNER/model/blocks.json:

    SIGNOFF_CORNER=tt python3 benches/run_model.py --spice-jobs 2

## What the model takes from the benches

| Effect | Bench figures | When the figures are missing |
|---|---|---|
| Delay against summer input, with its shortest and longest delay | delay_vs_dv, delay_min_s, delay_max_s (relock bench) | curve required, limits 1.0 and 4.0 ns |
| Sample instant after ref_out | sample_delay_s (relock bench) | required |
| Relock pump gain for UP and for DN against vc1 | relock_up_gain_a and relock_dn_gain_a at the lock voltage, or the pump bench's relockCODE_V_up_gain_a and _dn_gain_a at the boost code in use | both signs at icp_relock_a |
| Narrow pump gain for UP and for DN against vctrl, on through the relock | narrow_up_gain_a and narrow_dn_gain_a, or narrow_V_up_gain_a and _dn_gain_a | both signs at icp_narrow_a |
| Each pump's net charge a cycle at zero error | relock_zero_charge_c and narrow_zero_charge_c at the lock voltage, or the pump bench's relockCODE_V_zero_fc and narrow_V_zero_fc | none |
| Relock pump dead zone | relock_dead_zone_s (pump bench) | none |
| Hold memory, for a step that lengthens and one that shortens the delay | hold_carry_up and hold_carry_down, or memory_up_carried and memory_down_carried (relock bench) | none |
| Pump compliance | compliance_low_v, compliance_high_v (pump bench) | 0.5 and 2.0 V |

The memory bench gives the share c of a step still missing in the first cycle. The model holds the
delay as x[k] = (1 - p) u[k] + p x[k-1], one pole p per direction, and takes p = c / (1 - c).

The loop bench's block stage, which the model bench shares, runs only the pump bench's DC part and
leaves out the relock bench's memory part. The per-sign gains, the zero-error charges, the dead zone
and the hold memory therefore stay at their defaults in the figures below, except where the memory
is added by hand (With the hold's memory), and the model bench lists them on stderr. The model reads
JSON files and the figures a bench printed (a .txt file of "name = number" lines).

## Runs

Each sweep is a make target on the nominal design point, or on a model bench's block figures with
PARAMS:

    make model-dr1
    make model-dr1 PARAMS=build/runs/tt/model/blocks.json

`make model-sweeps` runs all eight. The blocks are those of the hand runs of the model bench at tt,
ss_hot and ff_cold listed under Results of the model bench. The longest sweep, model-accuracy at
ff_cold, took 42 CPU seconds, and the others 2 to 30.

The relock figure is the first reference cycle from which the divided phase stays within 15 ps of
its final value, the worse of a 90 degree step with the reference late and one with it early, in a
64-cycle run. The N step settles when the ring frequency, averaged over each reference cycle, stays
within 1 % of the frequency step.

## DR1, loop gain

`make model-dr1`. The loop gain (ring gain and pump currents together) is off by a factor from the
one the codes were computed for. The count error is what integer fb counts over 1024 reference
cycles give at presets 4 and 16 DAC steps either side of the lock point, each outer count one off.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Pole radius at the design gains, loop gain 0.8 to 1.2, worst | 0.266 | 0.261 | 0.274 | 0.250 |
| Pole radius at the codes, worst | 0.262 | 0.283 | 0.284 | 0.212 |
| Pole radius at the codes, no error | 0.118 | 0.058 | 0.086 | 0.077 |
| Relock, loop gain 0.8 to 1.2, worst (cycles) | 8 | 8 | 7 | 7 |
| Count error at 4 DAC steps (%) | 10.3 | 8.4 | 10.3 | 7.6 |
| Relock with that error (cycles) | 7 | 7 | 6 | 7 |
| Count error at 16 DAC steps (%) | 2.6 | 2.1 | 2.6 | 1.9 |
| Relock with that error (cycles) | 6 | 6 | 6 | 7 |

## DR2, lock voltage and N

`make model-dr2`. Both 90 degree steps at lock voltages 0.6, 0.9, 1.25, 1.6 and 1.9 V and N = 16 to
24, each case with its own codes. With block figures the ring gain at each voltage is the local
slope of the measured tuning curve of the band in use.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Relock, worst of 25 cases (cycles) | 7 | 9 | 16 | 8 |
| Cases whose relock pump needs a code above 63 | 0 | 2 | 7 | 0 |

The tuning curve flattens towards 2.0 V (211 MHz/V between 1.625 and 2.0 V at tt, band 7), so the
deadbeat needs more relock pump current than the boost code reaches. Those cases run with boost at
63, and their poles leave the origin. At ss_hot every case at 1.9 V and those at 1.6 V with N = 22
and 24 are clamped, and the worst, N = 24 at 1.9 V, takes 16 cycles (see the note Relock pump code
runs out at high lock voltages).

## DR3, N steps and loss of lock

`make model-dr3`. The band and the filter are preset to the lock voltage that calibration predicts,
which misses the true one by up to one count of the 1024-cycle window and half a DAC step (about
10 mV). Each step is run with that error of each sign and the worse is shown. V_R starts at the DAC's
code and is retaken from the held V_C1 at lock detect. The loss-of-lock case starts with the filter
0.1 V below lock and fb 1 ns late, with V_R from the DAC.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Preset error, N = 22 (mV) | 11.3 | 10.3 | 11.3 | 9.8 |
| N 20 to 22, settling (cycles) | 6 | 6 | 6 | 6 |
| N 20 to 22, overshoot (% of the step) | 1.4 | 2.0 | 1.6 | 2.0 |
| N 22 to 20, settling (cycles) | 6 | 6 | 6 | 5 |
| N 22 to 20, overshoot (% of the step) | 1.4 | 1.8 | 1.6 | 1.8 |
| Loss of lock, phase within 15 ps (cycles) | 3 | 4 | 4 | 5 |
| Loss of lock, frequency within 2.5 MHz (cycles) | 4 | 5 | 5 | 4 |

Frequency error by reference cycle at tt (MHz), N steps with the lock voltage above the preset:

| Cycle | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 20 to 22 | -3.32 | -0.39 | 0.00 | 0.00 | 4.91 | 2.48 | -0.24 | 0.85 | -0.14 | -0.62 | -0.52 | -0.19 | 0.11 | 0.27 | 0.29 | 0.22 |
| 22 to 20 | -3.26 | -0.44 | -0.01 | 0.00 | 4.72 | 2.47 | -0.17 | 0.85 | -0.14 | -0.61 | -0.52 | -0.20 | 0.10 | 0.26 | 0.27 | 0.21 |
| Loss of lock | 139 | 234 | 21.1 | -46.1 | -2.74 | 1.20 | 0.06 | 0.00 | -0.32 | -0.18 | 0.02 | 0.78 | -0.16 | -0.59 | -0.49 | -0.18 |

The error of cycles 4 and 5 is the V_R retake at lock detect, which moves the reference edge by
(k1 + k2) times the preset error. It stays under 5 MHz, and the step settles by cycle 6, well inside the
specification's 16 cycles. The handover ramp adds under 1 MHz from cycle 7 on.

## DR6, sample instant

`make model-dr6`. The codes are those of the measured instant, and the sample-and-hold fires 0.5 ns
earlier or later. The reference duty does not enter, because the sample follows ref_out's rising
edge through a fixed delay.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Pole radius at the design gains, -0.5 / +0.5 ns | 0.073 / 0.067 | 0.066 / 0.061 | 0.102 / 0.097 | 0.042 / 0.037 |
| Pole radius at the codes, -0.5 / +0.5 ns | 0.090 / 0.130 | 0.059 / 0.069 | 0.071 / 0.108 | 0.089 / 0.067 |
| Relock, worst of the five instants (cycles) | 6 | 6 | 5 | 7 |
| Gains for the edge, sampled at a 50 % falling edge | 0.104 | 0.093 | 0.161 | 0.053 |

## DR7, delay gain

`make model-dr7`. The delay gain (delay per commanded delay) is off by a factor from the one the
codes were computed for.

| Delay gain over the design value | 0.7 | 0.8 | 0.9 | 1.0 | 1.1 | 1.2 | 1.3 |
|---|---|---|---|---|---|---|---|
| Pole radius, nominal | 0.58 | 0.48 | 0.34 | 0.00 | 0.40 | 0.61 | 0.78 |
| Relock, nominal (cycles) | 9 | 6 | 5 | 6 | 7 | 11 | 35 |
| Relock, tt (cycles) | 12 | 9 | 7 | 6 | 7 | 8 | 12 |
| Relock, ss_hot (cycles) | 12 | 9 | 7 | 5 | 7 | 9 | 28 |
| Relock, ff_cold (cycles) | 11 | 9 | 8 | 7 | 6 | 8 | 10 |

A delay gain 30 % high misses the 24 cycles at the nominal point and at ss_hot.

## DR10, relock after a reference pause

`make model-dr10`. While the reference pauses for 100 cycles, fb keeps coming and the detector
holds DN, so the narrow pump drains the filter until its current runs out at the low compliance less
the knee. The relock then starts from there, and from 0 V as in the review's case, with V_R from the
DAC's code (preset error of each sign) and the reference back at fb -3, -1.5, 0, +1.5 and +3 ns.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Filter after the pause (V) | 0.30 | 0.15 | 0.20 | 0.20 |
| Relock from there, worst (cycles) | 9 | 14 | 13 | 15 |
| Relock from 0 V, worst (cycles) | 9 | 15 | 14 | 17 |
| Relock from the drained filter with V_R from the held V_C1 (cycles) | never | never | never | never |

Frequency error by reference cycle of the worst case at ff_cold (MHz): -875, -748, -125, 435, 466,
156, -352, -269, 103, 104, -8.4, -6.6, 0.5, 0.2, 0.0, 0.0, -3.8, -1.8, 0.1, 0.7, -0.4, -0.5, -0.2,
0.1. The delay sits at one of its limits in seven of the first ten cycles, and lock is declared at
cycle 16. With V_R from the held V_C1, as the first plan had it after a loss of lock, the relock
does not settle within the 96 cycles run at any of the five phases, on any parameter set.

## Calibration accuracy

`make model-accuracy`. Each gain alone is scanned outward from its design value in 10 % steps,
refined to 2 % where a step fails, up to 40 %. The joint figure is the largest error e for which the
relock still settles in 24 cycles at every corner of loop gain and delay gain at 1 - e, 1 and 1 + e.
Both are the ratio of the true gain to the one the codes assume.

| Figure | nominal | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| Loop gain alone (%) | -40 to +40 | -40 to +40 | -40 to +40 | -40 to +40 |
| Delay gain alone (%) | -40 to +26 | -40 to +32 | -40 to +26 | -40 to +34 |
| Both at once (%) | 20 | 22 | 20 | 22 |

`make model-grid` runs both gains at once on a grid of 0.8, 0.85, 0.9, 1.0, 1.1, 1.15 and 1.2.
Its worst relock is 17 cycles at the nominal point (both gains at 1.2), 12 at tt, 14 at ss_hot and
13 at ff_cold.

Calibration must therefore measure the loop gain and the delay gain each within 20 % of their true
values, both at once, and the logic is held to that. The delay gain is the binding one. On every
parameter set the first failure is a true delay gain above the one the codes assume, so the codes
over-correct (see the note Relock settling with the delay gain off). The 1024-cycle counts give a
loop gain error of up to 10 % with presets 4 DAC steps either side of the lock point, and under 3 %
with 16.

The logic counts 1024 cycles at 16 DAC steps either side of the middle preset, 1024 cycles after
three forced narrow-pump periods, and 1024 reference cycles of the delay's oscillator at 17 DAC steps
either side (doc/registers.md). Two counts of error in a difference give the worst quantisation
below, worked out from the logic bench's plant cases (tests/cases/logic_plant_*.json, the schematic
block figures of the CI sign-off run of b799d57) in the band band search picks.

| Corner | Ring count difference, N = 16 / 20 / 24 | Ring gain (%) | Forced-pump count | Loop gain (%) | Oscillator counts | Delay gain (%) |
|---|---|---|---|---|---|---|
| tt | 95 / 98 / 99 | 2.1 | 96 / 99 / 100 | 2.1 | 2218 and 1690 | 0.4 |
| ss_hot | 75 / 78 / 77 | 2.7 | 73 / 76 / 75 | 2.7 | 1907 and 1574 | 0.6 |
| ff_cold | 129 / 113 / 115 | 1.8 | 137 / 120 / 122 | 1.7 | 2738 and 1816 | 0.2 |

Quantisation therefore takes at most 3 % of the 20 % that both gains may be off at once. The larger
error is the method's own. The oscillator's period moves 1.78 times the delay at tt and ss_hot but
1.94 times at ff_cold, and the logic scales the delay gain by the tt ratio, so at ff_cold it reads
the delay gain about 9 % high. The DAC step is taken at its tt size at every corner. With counts
worked out the same way at N = 20, the codes that the model designs from them are k1 18, k2 13, boost
24, icp 20 at tt (equal to the design from the block figures), 17, 12, 33, 26 at ss_hot (18, 14, 33,
25 from the block figures) and 17, 12, 20, 16 at ff_cold (16, 12, 21, 18). On each corner's own
block figures these codes put the relock poles at |z| = 0.06, 0.26 and 0.12, against 0.06, 0.08 and
0.06 for the designed codes (model, hand run).

## With the hold's memory

The memory part of the relock bench runs in 23 to 27 CPU seconds a corner, apart from the model
bench. We ran it at each corner and gave its printed figures to the model with the blocks:

    SIGNOFF_CORNER=tt python3 benches/run_relock.py --only memory > build/runs/tt/model/memory.txt
    make model-dr7 PARAMS="build/runs/tt/model/blocks.json build/runs/tt/model/memory.txt"

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| Share of a step missing in the first cycle, up / down (%) | 9.0 / 3.7 | 11.9 / 9.1 | 10.9 / 3.3 |
| Relock, 90 degrees (cycles), `python3 -m model.run --print` | 9 | 10 | 11 |
| N 20 to 22, settling (cycles) / overshoot (%) | 6 / 1.8 | 6 / 1.3 | 6 / 1.8 |
| Relock, delay gain 0.7 to 1.3, worst (cycles) | 13 | 18 | 13 |
| Delay gain alone (%) | -40 to +40 | -40 to +40 | -40 to +40 |
| Both gains at once (%) | 32 | 20 | 38 |
| Grid of both gains within 20 %, worst (cycles) | 13 | 20 | 13 |
| Relock after the reference pause, worst (cycles) | 18 | 18 | 19 |

The memory adds three to four cycles to the relock, because the held delay reaches its value a cycle
late, but it also damps the over-correction of a high delay gain. The joint bound at ss_hot stays at
20 %, so the accuracy stated above holds with the memory as well.

## How far these figures go

The model relocks in 5 to 7 cycles at the three corners, while the loop bench's settling run took 61
cycles at tt on the first transistor loop (README, Results). The model has none of the relock pump's
charge at zero error in these runs, which the pump bench puts at tens to hundreds of fC a cycle (see
the note Relock pump charge at zero error and gain at low vc1), and none of the summer offset. The
model reads that charge, the per-sign gains and the dead zone from the pump bench's figures
(relockCODE_V_zero_fc and the others above), but the pump bench as it stands here stops in its bias
deck (pump2_bias: too many parameters for subcircuit bias), so no run gave them. Its figures are
what the loop can reach with the blocks as measured, not a prediction of the transistor loop, until
those figures reach the model bench.

## Results of the model bench

Hand runs of `SIGNOFF_CORNER=CORNER python3 benches/run_model.py --spice-jobs 2` (blocks on
transistors, figures from the model). The CPU time is that of every ngspice run of the block stage
and of the bench's own Python.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| nstep_settle_cycles | 6 | 6 | 6 |
| nstep_overshoot_pct | 1.96 | 1.62 | 2.00 |
| relock_settle_cycles | 6 | 5 | 7 |
| Codes k1, k2, boost, icp | 18, 13, 24, 20 | 18, 14, 33, 25 | 16, 12, 21, 18 |
| Gear step, band, V_R code | 1, 7, 57 | 1, 10, 55 | 1, 3, 66 |
| cpu_minutes | 3.04 | 3.40 | 4.76 |
| Wall time, two ngspice runs at a time (min) | 2.0 | 3.6 | 3.2 |
