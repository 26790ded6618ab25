# Summer gain short of the k1 LSB after the hold fix

## What failed

With the output hold corrected (sample_track_polarity), the summer bench gives k1 = 1.13 ns/V at code 14 at tt, 0.95 ns/V at ss_hot and 1.53 ns/V at ff_cold, against 1.8 ns/V (0.125 ns/V per LSB). Before the fix, with the output tracking for most of the cycle, the same bench gave 1.71 ns/V at tt. The k2 path (0.096, 0.090 and 0.129 ns/V at code 10, against 0.13 ns/V) is closer. All figures come from the schematic, run_relock.py summer bench.

## Cause

Not yet settled. The held gate of the istarve device is kicked by 24 to 48 mV over each cycle, through the output device's gate-drain capacitance, while the starved stages of ref_delay switch. The hold instant (2.0 ns at ff_cold, 2.7 ns at tt, 3.6 ns at ss_hot after ref_out) also overlaps the falling reference edge at ss_hot, so the held value includes that kick and the gain it sees depends on the operating current.

## Fix

Not made yet. The candidates are a cascode between the output device and the istarve pin, so that pin movement no longer reaches the hold node, and a larger hold capacitor with a faster summing node. The model must take the measured k1 and k2 per LSB until then, since calibration measures the delay gain through the summer.
