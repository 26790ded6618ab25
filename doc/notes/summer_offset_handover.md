# Summer offset that changes at the handover

In relock the loop settles where the delayed reference edge meets fb. Whatever moves the delay when
engage falls, or while the codes ramp to zero, moves the final phase after the deadbeat has settled,
and the offsets that change at the handover must stay under 8 ps together. The summer's share is
1 mV at its input, about 1.8 ps at k1 = 14.

## What failed

With the reciprocal cell in place (relock_delay_limits), the delay at zero input was 26 ps shorter
engaged than released with both codes at zero, and another 14 ps shorter with k1 = 14, about 23 mV
at the summer input (schematic, tt, hand runs of four summer pairs, delay at the fifth reference
edge).

## Cause

- While engage was low, the hold was forced to track, so the held current carried no pedestal. Once
  engaged, the hold sampled in each cycle and its pedestal (about 6 mV on the hold node) entered the
  delay. That step came back when engage fell at the end of the handover.
- The reset switch of each floating b plate left its charge on the plate when engage rose, while the
  other gate of the pair sat on vb, a low-impedance node. With k1 = 14 that was an input offset.
- The input plates a1 and a2 changed over from V_R to the filter at the same instant, and part of
  their switching kick stayed on the b plates through the reset switches that were still closing.

## Fix

- The hold samples in every cycle, engaged or not, so its pedestal is the same in both states. The
  held device is now an nmos, so an empty hold node at an operating point leaves the reciprocal
  cell off instead of driving it hard. Decks that take an operating point start the hold node at
  0.9 V (`.ic`); the loop deck starts from zero anyway.
- The other gate of each pair sits on a copy of its b plate (z1, z2), with copies of its MIMs and of
  its reset switch, so the reset charge and the plate leakage are common to both sides.
- The a plates change over about 0.5 ns after the b and z plates are released, through two slow
  inverters, so their kick returns once they settle. The b1 and z1 reset switches are the smallest
  device (0.3 um).

## Result

Delay with engage high minus engage low at zero input, divided by the k1 gain (schematic, relock
bench, codes k1 = 14 and k2 = 31 in both cases, runs relock_summer):

| Corner | Offset (mV) |
|---|---|
| tt | 0.28 |
| ss_hot | 0.25 |
| ff_cold | 1.03 |
| ss_cold | 0.10 |
| ff_hot_low | 1.04 |

The two fast corners stay just over 1 mV. Before the a plates were delayed the same measure gave
about 1.5 mV at tt and ff_cold (relock bench, earlier runs relock_summer), and halving the b1 and z1
reset switches took off a little more. The rest is the mismatch of the plates' surroundings: b1 and
b2 face a1 and a2, which are driven through switches, while z1 and z2 face avss.

## Code-dependent delay at zero input

The code branches carry large common-mode currents that cancel only through the sumr mirror, and the
mirror and the branch devices sit at different drain voltages. On an intermediate version of this
summer (schematic, tt, hand run of five pairs at zero input) the delay at zero input moved by 4 ps
for k1 = 14 but by 148 ps for k1 = -14, where 62 uA crosses the mirror. Widening and lengthening the
return mirror (16 um by 1 um) cut the worst of these to 50 ps. The codes in use are positive, where
the shift is a few ps, but a shift that changes with the code also moves the phase as the codes ramp
to zero. It is not yet a row of the bench; cascoding the branches would remove it.
