# Pump gain doubled near zero phase error

## What failed

With a PFD reset pulse of 0.36 ns, the charge delivered per cycle through the PFD, the two level shifters and the narrow pump (code 25, 51 uA) was not linear in the phase error. The fitted charge gain came out at 89 uC/s instead of about 51 uC/s, and between -10 ps and +10 ps it reached 110 uC/s. The relock pump showed the same shape, 4.4 mA equivalent near zero against 2.05 mA measured in DC. These figures come from the schematic, charge bench at tt (build/runs/tt/pump_charge_narrow and pump_charge_relock, first run).

## Cause

The level shifter latch rises through a weak pmos and needs about 0.5 ns to settle. A 0.36 ns input pulse ends before the latch has finished flipping, so the shifted pulse comes out shorter than it went in, and the shortening depends on the width. The lagging pulse (always the reset width) lost about 50 ps while the leading pulse, longer by the phase error, gained about 40 ps. Every picosecond of error therefore moved the net pulse width by close to two.

## Fix

- We lengthened the PFD reset delay from two inverters to four inverters with 0.4 um channels, which gave a 0.63 ns reset at tt. Both pulses were then long enough for the latch to settle, and the narrow gain came to 57 uC/s with a small-error gain ratio of 0.89.
- The relock switch drivers added later take another 0.45 ns from every relock pulse, so the reset now uses six such inverters (0.84 ns at tt). The relock dump note gives the reason.
- The final run at tt gives 54.6 uC/s for the narrow pump (51.0 uA in DC), a fit residual of 0.12 fC and a small-error gain ratio of 0.94, so there is no dead zone.

The longer overlap of UP and DN adds pump noise in proportion to the on time. A faster level shifter would let the reset shrink again.

## Shorter reset tried with the gated relock pump

The gated relock pump no longer needs the long reset, so the reset went back to four inverters
(630 ps at tt). The narrow pump's zero-error charge in lock then grew from -1.16 fC to -3.06 fC,
and its fitted gain from 57.5 to 63.9 uC/s (schematic, pump bench at tt, run pump2_lock of each
version). The level shifter latch is still settling when the reset releases, and the UP and DN
latches settle differently. The six-inverter reset was kept, so the overlap stays at 845 ps (tt)
and 1.23 ns (ss_hot).
