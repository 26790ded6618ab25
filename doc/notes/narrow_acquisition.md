# Narrow loop alone from the 90 degree step

A relock that has not locked after 64 cycles releases the state feedback: engage low, k1, k2 and
the relock pump at zero, and the gear open. The narrow loop then has to acquire on its own. We ran
the settling run's 90 degree step that way at tt, and the narrow loop acquires it without a cycle
slip. It settles within 15 ps in 45 cycles, as the model does on the same block figures.

## Run

The run is the loop bench's settling deck with one option (`make narrow CORNER=tt`, which runs
`benches/run_loop.py --narrow-only --cycles 192`). It ran on the tree of d9557ef and measured its
own block figures first (band 7, narrow pump code 20, V_R code 57). Every block is on transistors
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
| Cycles until the divided phase stays within 15 ps | 45 |
| Residual over the last eight cycles (ps) | 0.001 |
| Model's narrow loop, same blocks and step (cycles) | 45 |
| Final divided phase, fb after ref_in (ps) | 2236 |
| Step at the first comparison, from the final phase (ps) | 1902 |
| vc1 against V_R at the end of the preset (mV) | 0.002 |
| CPU of the loop run, operating point and transient (minutes) | 17.5 |
| CPU of the whole command, block benches included (minutes) | 22.4 |

Cycle 0 is the first reference edge after the release. The model column is the sampled model's
narrow loop (engaged off) for the same step, with C1 the filter's 3.04 pF plus the pump's vc1 port
and the summer's input (3.31 pF). Each response is taken from the mean of its own last eight
cycles.

| Cycle | fb after ref_in (ps) | From final (ps) | Model (ps) |
|---|---|---|---|
| 0 | 4138 | 1902 | 1826 |
| 8 | 2098 | -138 | -294 |
| 16 | 1787 | -449 | -222 |
| 24 | 2040 | -196 | -106 |
| 32 | 2157 | -79 | -50 |
| 40 | 2206 | -30 | -23 |
| 48 | 2233 | -3 | -11 |
| 56 | 2229 | -7 | -5 |
| 64 | 2233 | -3 | -2 |
| 72 | 2235 | -1 | -1 |
| 80 | 2235 | -1 | -1 |
| 88 | 2236 | -0 | -0 |
| 96 | 2236 | -0 | -0 |
| 104 | 2236 | -0 | -0 |
| 112 | 2236 | -0 | -0 |
| 120 | 2236 | -0 | -0 |
| 128 | 2236 | -0 | -0 |
| 136 | 2236 | -0 | -0 |
| 144 | 2236 | -0 | -0 |
| 152 | 2236 | -0 | -0 |
| 160 | 2236 | -0 | -0 |
| 168 | 2236 | -0 | -0 |
| 176 | 2236 | -0 | -0 |
| 184 | 2236 | -0 | -0 |

The transistors swing further below the final phase than the model (-449 against -222 ps at cycle
16) and then catch up, and both stay within 15 ps from cycle 45. A first run of this deck over 96
cycles gave a settle count against a final value that still moved, so the target runs 192 cycles.

## Earlier run

On 6f527e8 the same run settled in 91 cycles against the model's 42. Xrdz_n and Xrdz_p in the
charge pump then held the relock dump node's two 4 pF capacitors on vc1 whenever relock was low,
and the run showed 12.4 pF on vc1, which moved the narrow loop's zero from 13 to 52 cycles. The
capacitors left vc1 with the calibration step's fix (doc/notes/calibration_dump_capacitance.md).

Two other differences seen then are still unmeasured in this run. The gear's gates ramp over the
first two comparisons, so those see about R1/4. In cycles 0 to 7, with UP less DN of 0.35 to
2.0 ns, the charge into the filter was 72 to 81 % of the pump current times UP less DN, while
vctrl swung by 0.12 to 0.29 V within each cycle, which the pump bench does not see because a
source holds its vctrl.

ss_hot and ff_cold were not run.
