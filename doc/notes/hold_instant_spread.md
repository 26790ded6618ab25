# Hold instant spread over corners

## What failed

The hold instant (ref_out rising to the avdd-level track signal falling) was 2.03 ns at ff_cold, 2.66 ns at tt and 3.56 ns at ss_hot, where the model plans 2.5 ns plus or minus 0.5 ns (schematic, run_relock.py summer bench).

## Cause

The sample chain in ref_delay was two RC stages driven by minimum inverters. The first stage had 2.7 kOhm of rppd, which is comparable to the inverter's on-resistance, so its delay followed the transistor corner as well as the RC corner. In state_feedback the level shifter's 4 um nmos fought an always-on pmos, and the track inverters drove the hold switch behind it. At ss_hot, with a 1.14 V gate drive at 125 C, that path alone took 0.75 ns.

## Fix

- sample rises with ref_out, through a NAND of ref_out and the delayed edge. The delay is a single ramp, rc discharged through 24.7 kOhm of rppd into 84 fF and reset by a pmos while ref_out is low. Its time is set by the rppd and the MIM, and neither istarve nor the reference duty reaches it.
- The level shifter nmos are 8 um and the track logic is a NAND behind a small inverter, so sample_level falling (the hold edge) drives little load.

## Result

Schematic, run_relock.py ref_delay and summer benches (runs relock2_ref_delay and relock2_summer).

| corner | sample falling after ref_out (ns) | hold instant (ns) |
|---|---|---|
| tt | 1.99 | 2.43 |
| ss_hot | 2.50 | 3.17 |
| ff_cold | 1.56 | 1.86 |

The rppd and MIM corners alone move the RC product from 0.81 to 1.21 times typical, and the logic slows down in the same direction, so the instant cannot stay inside 2.0 to 3.0 ns with an on-chip RC. We centred it so that both ends miss by about the same amount. The model must take the measured instant per corner (sample_delay_s), which it already does.

## Crossings

With the reciprocal cell the track logic lost its rtrack gate (summer_offset_handover), which
shortened the path from sample to track by one gate. The hold instant is now (schematic, relock
bench, final runs relock_summer):

| Corner | Hold instant (ns) |
|---|---|
| tt | 2.41 |
| ss_hot | 3.15 |
| ff_cold | 1.85 |
| ss_cold | 3.27 |
| ff_hot_low | 2.04 |

ff_hot_low moved from 1.61 to 2.04 ns, but ss_hot, ss_cold and ff_cold stay outside 2.0 to 3.0 ns.
The spread is still the rppd and MIM ramp and the logic after it, which move in the same direction
over the corners. No other change to the sample chain was tried here, and the model keeps taking the
measured instant at each corner (sample_delay_s).

## Breakdown and a threshold that follows Vth

A hand run of one pair at each corner (schematic, zero input, runs diag_hold_base) splits the
instant into the rc ramp up to d2 falling, and the NAND, level shifter and track logic after it:

| Corner | ref_out to d2 falling (ns) | d2 to track falling (ns) | Hold instant (ns) |
|---|---|---|---|
| ff_cold | 1.48 | 0.37 | 1.85 |
| ff_hot_low | 1.50 | 0.54 | 2.04 |
| tt | 1.87 | 0.54 | 2.41 |
| ss_hot | 2.34 | 0.80 | 3.14 |
| ss_cold | 2.53 | 0.74 | 3.27 |

The ramp stage alone spans 1.71 to 1 from ss_cold to ff_cold, and 2.0 to 3.0 ns allows 1.5 to 1.
The rppd and MIM product moves by 1.49 to 1 between the wcs and bcs corners by itself (1.22 each),
and the ramp's inverter and the logic slow down in the same direction. A ramp charged by a current
referenced to rppd, as ib_sf is, keeps the same RC product, so it cannot narrow the spread.

We tried one change that counters the process. The d1 inverter on the ramp was skewed (0.3/0.5 um
pmos, 2/0.13 um nmos), so that it switches near the nmos threshold, which is highest at ss_cold.
On the same one-pair deck (runs diag_hold_a1) the instant became 2.89 ns at ff_cold, 4.44 ns at
ss_cold and 3.64 ns at ff_hot_low, and at ss_hot d2 did not fall within the cycle. The ratio
between ss_cold and ff_cold fell from 1.77 to 1.54, but the low threshold at 125 C lengthened the
hot corners far more, so the change was dropped.

The instant stays as it was. Holding it within 2.0 to 3.0 ns at every corner would need a delay
referred to the reference period, such as a delay-locked line, which the plan does not have. The
model takes the instant measured at each corner (sample_delay_s).
