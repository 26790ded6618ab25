# Relock settling with the delay gain off

## What failed

With the delay gain 30% above the value the codes were computed for, the model's 90 degree relock settles in 35 reference cycles, against the specification's 24. The sampled poles move to |z| = 0.78. The run is `python3 -m model.sweeps dr7` at nominal parameters (model).

| Delay gain / design value | Pole radius | 90 degree settling (cycles) |
|---|---|---|
| 0.7 | 0.58 | 9 |
| 0.8 | 0.48 | 6 |
| 1.0 | 0.00 | 6 |
| 1.2 | 0.61 | 11 |
| 1.25 | 0.69 | 14 |
| 1.3 | 0.78 | 35 |

## Cause

The delay converts both feedback codes into the control input, so its gain scales k1 and k2 together while the PFD's own phase gain stays at one. A high gain over-corrects, the error alternates sign from cycle to cycle, and lock detect waits for four cycles under 50 ps. The current-starved delay goes as 1/I, so its local slope moves with the operating current and over corners.

## Fix

The codes are computed from the delay gain that is measured, not from the nominal LSB. The model divides k1 and k2 by the slope of the measured delay curve at zero command (`gains_to_codes`), which is what calibration does with its two-point measurement on the delay oscillator. After calibration the delay gain must stay within about 20% of the value the codes assume, so the two summer inputs of that measurement should lie close on either side of the operating point.

## With the block figures of each corner

The sweeps now run at the codes in use, on the nominal point and on the blocks that the model bench
measured at tt, ss_hot and ff_cold (model, `make model-dr7` and `make model-accuracy`, with
BLOCKS for the corners). A delay gain 30 % high gives 35, 12, 28 and 10 cycles on the four sets, and
the first failure lies at +26 % (nominal and ss_hot), +32 % (tt) and +34 % (ff_cold). A delay gain
40 % low still settles on every set. With the loop gain off as well, both must stay within 20 %,
which is the accuracy that calibration is held to (see Model sweeps, Calibration accuracy).
