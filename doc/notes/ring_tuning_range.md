# Ring tuning range of the first cut

## What failed

A hand run of the first ring_vco (schematic, tt, the ring alone with 20 fF on each node) gave a control range of 1.8 to 1 within one band, 3.8 to 7.0 GHz with the bank switched out. The gain was about 2 GHz/V against the 500 MHz/V the narrow loop is designed for.

## Cause

Each stage is a track pair and a cross-coupled latch pair sharing the loads. vctrl sets the latch tail (falling with vctrl) and an added track tail (rising with vctrl), and the fixed PTAT track tail carries the rest. In the first cut the 50 uA reference device had two fingers against the four-micron unit of the tails, so the fixed track tail was 0.3 mA instead of 0.6 mA. The two control currents, about 0.4 mA each at the ends of the range, then moved most of the stage current.

## Fix

- The reference is one 4 um unit, and the fixed track tail is 16 units (0.8 mA).
- Both degeneration resistors doubled to 80 um of rppd (about 21 kOhm), which halves the control currents.
- Latch tail ratio 7 and added track ratio 5, so the latch never carries more than about a quarter of the stage current.

The band now spans about 1.3 to 1. With its real loads the ring bench at tt gives about 600 MHz/V in the middle band (schematic).

The fixed track tail has since become a 2 kOhm rppd, which keeps the span of a band between 1.27 and 1.48 to 1 at every corner (see the notes on the band bank and on the CML swing at 125 C). The gain between 0.875 and 1.625 V in the band nearest 2.5 GHz is 501 to 678 MHz/V over the five corners (ring bench, runs ring_curve_lock).

The control mirrors have since been rebuilt as unity mirrors at minimum length with standing currents, because the ones above gave the control path a 3.4 ns pole (see the note on the ring's control bandwidth). The gain between 0.875 and 1.625 V in the band nearest 2.5 GHz is now 477 to 738 MHz/V over the five corners (ring bench, runs ring_curve_lock).
