# Paused count accepted outside the chosen band

## What failed

With the counters saturating on a paused reference, we paused the reference for 3 cycles inside the centre count (ca) of band 2 in the logic testbench, at N = 22. Band 4 was the band of the search. The calibration did not fail. It locked in MONITOR with STATUS clean, and band 2 read CAL_PRESET 16 with counts of 670, 706 and 740 instead of about 1000.

## Cause

The calibration refused a count of 16383 only where it used the count itself: the three ring counts of the band of the search, cf and the two delay counts. A saturated ca set p1 from an error of -15359 edges and clamped it to 16, so the three ring counts of that band were taken at presets 0, 16 and 32, far from its lock point. None of them saturated, so nothing marked them. Firmware that recomputes the codes of another N from the counts of that band would take them as good. A saturated ring count of any band other than the band of the search was stored as 16383 and the calibration went on.

## Fix

Every window of the calibration (each band's centre and ring counts, cf and the two delay counts) now ends it in FAIL when its count saturated, and the count is not stored. No ring or delay in range gives 16383 in a calibration window, so no good calibration is refused. The separate checks of 16383 in the later steps could no longer be reached and were removed.

The band search is left as it was, because its counts saturate without a pause at N = 16 in the top bands (up to 2.6 fb edges a reference cycle at MID_CODE in the ff_cold plant case). A saturated search count only takes its band out of the choice and out of the calibration.

The logic testbench now pauses the reference for 3 cycles in a centre count, 8 cycles in a count of the chosen band, and 3 and 8 cycles in the two delay counts. All four fail at the end of the paused window with the registers and pins unchanged. Run against the calibration as it was, with the counter limits in place, the first three do not reach FAIL by the end of the paused window, and only the pause in the second delay count does. With the counter limits removed as well, none of the four fails, and the calibration with the 8-cycle pause in the second delay count locks and writes its codes.
