# V_R on a relock from lock

## What failed

The logic bench (`python3 benches/run_logic.py` at 71e1976, the logic on the model's plant built from the schematic block figures of the CI sign-off run of b799d57) relocks badly whenever the request comes from MONITOR or LOST.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reference paused 100 cycles: lock again within 80 cycles | no lock in 86 | no lock in 86 | no lock in 86 |
| Rate change 20 to 22: cycles to 1 % of the step (at most 16) | 56 | not in the 76 run | not in the 71 run |

After the pause the filter has drained to 0.15 V (tt) or 0.20 V, and the relock runs with V_R at 0.19 to 0.27 V instead of the DAC's lock code. The delay then sits at its limits and the loop goes round a limit cycle (nine reference cycles at tt), as the model's DR10 sweep predicts for V_R taken from the drained V_C1. The rate change holds the old lock voltage (1.17 V at tt) as V_R while the new lock voltage is 1.64 V.

## Cause

The state feedback takes V_R as charge at the moment engage rises (rtrack falls), from whichever source vr_sel selects then. faiplace_relock goes from MONITOR or LOST straight to RELOCK, and raises engage and vr_sel at the same reference edge. Since the retake vr_sel has been 0, so V_R keeps the V_C1 it was tracking, and setting vr_sel in RELOCK changes nothing until the next retake. The filter is not preset to the new code either, so a rate change starts from the old lock voltage.

A relock after calibration does not show this, because the relock control sits in PRESET with engage low and vr_sel high for 24 cycles, and V_R tracks the DAC there.

## Fix

A request with vr_from_dac (a new NSEL, BAND or VR, and every relock after a loss of lock) should pass through the relock control's PRESET for PRESET_CYCLES, as after calibration. The filter then sits at the new code and V_R follows the DAC before engage rises. Only a phase step at the same N, V_R taken from the held V_C1, can go straight to RELOCK. The sequencer can do this by resetting faiplace_relock for one cycle and requesting at the end of the preset, so faiplace_relock itself stays as it is. The register block should hold writes through that preset too.

This is a change to rtl/faiplace_sequencer.sv, which was not made here.

## Result

The same bench was run on a copy of the tree whose sequencer resets the relock control on such a request and restarts its preset timer. The copy is not in the repository.

| Case | tt | ss_hot | ff_cold |
|---|---|---|---|
| Reference paused: lock again (cycles, at most 80) | 58 | 60 | 50 |
| Reference paused: divided phase within 15 ps from comparison (at most 24) | 27 | 27 | 37 |
| Rate change: cycles to 1 % of the step (at most 16) | not in the 67 run | 60 | 4 |

The pause now relocks at every corner. Its settling misses 24 cycles by the same margin as a cold start, which is the relock pump's dead zone (76 to 189 ps) leaving every error under it to the narrow pump. The rate change still fails at tt and ss_hot, because the firmware's lock code for N = 22 is several codes off (doc/notes/rate_change_lock_code.md).
