# Delay limits and equal gain for both signs

The state feedback moves the reference edge through ref_delay, a current-starved delay that goes as
1/istarve. In the first cut the summer drove istarve directly, with a 3 uA floor.

## What failed

- Nothing held the delay at its ends. ref_delay followed about 0.63 + 33/I(uA) ns, and the floor let
  it reach 11.6 ns, so the first cycle of a 90 degree relock drove it past a reference period. The
  design review of the first transistor loop traced the six-cycle ringing of that loop to it.
- The gain was not the same for both signs. At k1 = 14 the summer bench gave 1.57 ns/V below zero
  and 2.36 ns/V above (schematic, tt, run relock_summer of the first cut, slopes between -0.2, 0 and
  +0.2 V).
- At ss_cold the same summer bench stopped, because the delay oscillator gave no three rising edges
  after 22 ns (reported by the same review; that run was not repeated here).

## Cause

A 1/I law has a slope that changes by the square of the current, so no single current range gives
equal gain for both signs over 1.5 to 3.5 ns. The only bound on the long side was the floor current,
so nothing bounded the oscillator's period either. The ss_cold stop was not traced further, because
the oscillator runs there with the limits in place.

## Fix

The delay cell is unchanged in kind. state_feedback now hands it the reciprocal of the held summer
current, so the delay is linear in the summer output, and the two limits are ends of that current.

- The held current I_h (a copy of the summer current, about half the limit at zero input) and a fixed I_fix = 10 uA feed
  two diode-connected HBTs, whose emitters drive an HBT pair with a 50 uA tail. The collector current
  of the output side is I_T I_fix / (I_fix + I_h), and it is mirrored into istarve. ref_delay then
  gives t0 + K (I_fix + I_h) / (I_T I_fix), a straight line in I_h.
- The short limit is I_h = 0, where istarve is the whole tail current. A 1 uA keep current holds the
  output-side diode on there, so the pair never saturates its output transistor.
- The long limit is a current source of 22.5 uA (mol) under the held device, with a replica of a
  little over twice its size under the copy's diode. Below the limit both act as a small
  degeneration. Above it mol saturates, and a thin-oxide overflow diode on the copy side takes the
  excess, so sn stops at once instead of creeping up over several cycles.
- A cascode holds the held device's drain near sn. Without it that drain sat about 0.8 V higher, the
  held side reached its knee before the copy side and rounded it, and the long half of the curve was
  17 % flatter than the short half at ff_hot_low (relock bench, run relock_summer before the
  cascode).
- 130 Ohm emitter resistors on the two diodes stretch the long end a little, which cancels the
  residual compression of the gm pair and of ref_delay's own curve there.
- The summer's polarity is turned round (the b plates drive the b side of each pair), because the
  delay now rises with the held current.
- The k1 pair runs 60 uA tails over 3.2 kOhm, so it stays linear over the input range, and the k2
  diodes are 23 double units, which puts the k2 LSB near 0.0125 ns/V.
- In ref_delay the pmos side copy is 2.5 times istarve and the pmirror diode is the size of one
  starving device, so pmirror settles within the cycle.

The hold had to change with it (see summer_offset_handover and hold_memory).

## Where the limits sit

The limits follow ref_delay's own spread over corners, which runs from 0.82 (ff_hot_low) to 1.27
(ss_cold) times its delay at tt, and both ends must stay inside 1.0 to 4.0 ns at every corner and
crossing. We therefore put the long limit near 3.0 ns at tt, so that ss_cold stays under 4.0 ns,
and the short limit near 1.35 ns. The delay at zero input is 2.18 ns at tt. The linear range at
tt is thus about 1.4 to 3.0 ns, not the 1.5 to 3.5 ns that the deadbeat was planned with, and it is
narrower still at the fast corners.

Attempts on the long limit and on the shape of the curve, all schematic:

| Version | Long limit tt / ss_cold / ff_hot_low (ns) | k1 slope mismatch | Run |
|---|---|---|---|
| limit 31 uA, no cascode, 130 Ohm | 3.65 / 4.63 / 2.98 | | hand runs of five pairs |
| limit 23.5 uA, no cascode, 180 Ohm | 3.10 / 3.92 / 2.54 | 10.5 % at ss_hot (+-0.4 V) | hand runs of five pairs |
| limit 22.5 uA, no cascode, 230 Ohm | 3.11 / 4.00 / | 14 % at ff_cold, 17 % at ff_hot_low | relock bench |
| limit 21.5 uA, no cascode, 230 Ohm | / 3.88 / 2.47 | 17 % at ff_hot_low | relock bench |
| limit 21.5 uA, cascode, 230 Ohm | / 3.87 / 2.45 | 16 % at ss_cold, 2 % at ff_hot_low | hand runs of four pairs |
| limit 22.5 uA, cascode, 130 Ohm (final) | 3.01 / 3.83 / 2.47 | 9.7 % at ss_cold, at most 6.1 % elsewhere | relock bench, final runs |

## Result

Schematic, relock bench, final runs relock_summer at each corner (every figure is in relock_results):

| Corner | Shortest (ns) | Longest (ns) | Zero input (ns) | k1 slope below / above (ns/V) | Oscillator, -0.2 / +0.2 V (ns) |
|---|---|---|---|---|---|
| tt | 1.36 | 3.01 | 2.18 | 1.60 / 1.67 | 3.59 / 4.84 |
| ss_hot | 1.60 | 3.28 | 2.45 | 1.34 / 1.35 | 4.25 / 5.24 |
| ff_cold | 1.17 | 2.73 | 1.92 | 1.79 / 1.90 | 3.03 / 4.47 |
| ss_cold | 1.71 | 3.83 | 2.70 | 1.97 / 2.17 | 4.52 / 6.12 |
| ff_hot_low | 1.16 | 2.47 | 1.84 | 1.17 / 1.16 | 3.11 / 4.02 |

Both limits stay inside 1.0 to 4.0 ns at every corner and crossing, the two slopes agree within
9.7 %, and the delay oscillator now runs at ss_cold. The bench gives the model the measured limits
(delay_min_s, delay_max_s) with the curve at each corner.
