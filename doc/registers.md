# Registers

The register block runs on the reference clock. Writes land in shadow registers, and a relock request
commits every shadow to the active codes in one reference cycle. Only the sequencer drives the active
codes. A write that arrives during a relock or its handover is held until the handover ends and sets
write_held.

The register block, the sequencer around the relock control, band search and calibration are not
built yet. They stand in signoff/pending. The relock control (rtl/faiplace_relock.sv) is built and
is what acts during the loop runs.

## Control and codes

| Register | Access | Contents |
|---|---|---|
| CTRL | rw | enable, soft reset, start calibration, relock request (commits the shadows) |
| NSEL | rw | M - 8, 0 to 4 (N = 2M) |
| BAND | rw | band code, 15 is the fastest band |
| ICP | rw | narrow pump code, 2 uA a code |
| BOOST | rw | relock pump code, 64 uA a code |
| K1, K2 | rw | signed feedback codes, two's complement |
| VR | rw | DAC code for V_R and the filter preset |
| GEAR | rw | ramp step at which the gear opens |
| STATUS | ro | locked, cal_done, cal_fail, loss_of_lock, write_held, state |

## Calibration results

The firmware recomputes ICP, BOOST, K1, K2 and VR for a new N from what calibration measured, so
every measurement it needs is readable. The firmware takes its inputs only through these registers,
and the comparison of its codes with the model's reads them the same way.

| Register | Access | Contents |
|---|---|---|
| CAL_COUNT0 to CAL_COUNT2, one set per band | ro | fb counts over 1024 reference cycles at the three DAC presets |
| CAL_PRESET, one per band | ro | DAC code of the middle preset of that band |
| CAL_PUMP | ro | result of the forced narrow-pump periods (loop gain) |
| CAL_DELAY0, CAL_DELAY1 | ro | ref_delay oscillator counts at the two summer inputs (delay gain) |

After a loss of lock, V_R is taken from the DAC at the calibrated lock code, never from the held V_C1,
because the filter has drifted by the time loss of lock is declared.
