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

The two fast corners stayed just over 1 mV. Before the a plates were delayed the same measure gave
about 1.5 mV at tt and ff_cold (relock bench, earlier runs relock_summer), and halving the b1 and z1
reset switches took off a little more. The rest was the mismatch of the plates' surroundings: b1 and
b2 face a1 and a2, which are driven through switches, while z1 and z2 faced avss.

## Copy plates on copies of the a-plate switches

The 1.03 mV at ff_cold came from the k2 plates more than from the k1 plates. A hand run of one
engaged and one released pair at ff_cold (k1 = 14, k2 = 31, zero input, plates read 24 ns in, run
diag_offset_base) left b2 2.46 mV above z2 and b1 0.31 mV above z1. With 1 pF added from a1 and a2
to avss in a trial copy of the netlist (run diag_offset_exp_acgnd) both differences fell under
0.02 mV. When rtrack falls, a1 and a2 are held only through their switches to vsrc, so for the
fast edge the coupling MIM looks much smaller from the b node than the copy MIM does from z, and the
two nodes keep different shares of their reset switches' channel charge. b2 has no shunt MIM and
the smallest switches, so it moved most.

Attempts, all on the same two-pair deck at ff_cold (schematic):

| Change | b1 - z1 (mV) | b2 - z2 (mV) | Offset (mV) |
|---|---|---|---|
| none | 0.31 | 2.46 | 0.57 |
| a-plate reset switches and vsrc switches four times wider | 0.27 | 1.68 | 0.16 |
| slow fall (about 1 ns) on the reset switch gates, plates changed over from rtrack | -0.97 | -1.63 | -0.74 |
| the same, plates changed over from the slow signal | 0.64 | 4.54 | 1.00 |
| copy MIMs on az, with copies of the a-plate switches tied to vb | -0.02 | 0.03 | -0.18 |

The two-pair deck reads 0.57 mV where the bench's twelve-pair deck read 1.03 mV, because the time
steps differ, so the plate voltages are the firmer measure here. With the slow edge and the plates
changed over from rtrack, the plates moved while the reset switches still conducted. Why the slow
edge also made the difference larger when the change-over waited for it was not found.

The fix is the last row. cz1 and cz2 end on az1 and az2, each of which carries copies of the four
switches of its a plate with the same gates, all tied to vb. az sits at vb at DC, so the copy plates
still hold nothing of the input, and at the rtrack edge z sees the same switches and junctions
behind its MIM as b does. On six pairs at ff_cold (engaged and released at V_R = 0.5, 1.25 and
2.0 V, runs diag_levels_az and diag_levels_orig) the offset went from 0.40, 0.47 and 0.66 mV to
-0.18, -0.03 and -0.05 mV.

Relock bench after the change (schematic, runs relock_summer, codes k1 = 14 and k2 = 31):

| Corner | Offset (mV) | k1 slope mismatch (%) | k2 slope mismatch (%) |
|---|---|---|---|
| tt | 0.018 | 4.6 | 2.2 |
| ss_hot | 0.007 | 1.6 | 2.9 |
| ff_cold | -0.027 | 5.3 | 0.2 |
| ss_cold | 0.014 | 9.3 | 3.0 |
| ff_hot_low | 0.078 | 3.3 | 0.0 |

The offset is now under 0.08 mV at every corner, and the delay limits, slopes and gains stay within
a few percent of their values before the change (relock_results).

## Code-dependent delay at zero input

The code branches carry large common-mode currents that cancel only through the sumr mirror, and the
mirror and the branch devices sit at different drain voltages. On an intermediate version of this
summer (schematic, tt, hand run of five pairs at zero input) the delay at zero input moved by 4 ps
for k1 = 14 but by 148 ps for k1 = -14, where 62 uA crosses the mirror. Widening and lengthening the
return mirror (16 um by 1 um) cut the worst of these to 50 ps. The codes in use are positive, where
the shift is a few ps, but a shift that changes with the code also moves the phase as the codes ramp
to zero. It is not yet a row of the bench; cascoding the branches would remove it.

With the copy plates in place, hand runs of four engaged pairs at zero input against a released
pair with zero codes (schematic, runs diag_codes_basex and diag_codes_base) give the shift of the
delay at zero input with the codes, which the handover ramp passes through on its way to zero:

| Codes (k1, k2) | tt (ps) | ss_hot (ps) | ff_cold (ps) | ss_cold (ps) | ff_hot_low (ps) |
|---|---|---|---|---|---|
| 14, 31 | 4.8 | 4.1 | 11.6 | 10.2 | 5.3 |
| 12, 27 | 2.0 | 0.6 | 6.1 | 0.6 | 2.2 |
| 7, 15 | -2.2 | -2.9 | -1.3 | -5.3 | -1.3 |
| 0, 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |

These decks resolve about 1.5 ps, judging by the same case in decks of different sizes. At
(14, 31) sumr sits 79 mV below sum at ff_cold, so the return mirror's output and the a branches see
other drain voltages than the b side. Doubling the width of the return mirror (32/1 um) lifted sumr
24 mV above sum and gave -1.8, -3.2 and -4.6 ps at ff_cold, but -11.9, -11.6 and -11.3 ps at
ss_cold and about -4.4 ps at tt, so it was not kept. 32/2 um made ff_cold worse (16.3 ps at
(14, 31)).

Nmos cascodes between the branch switches and sum and sumr (8/0.45 um, gates on vcn) remove the
shift. On the same decks it fell to 0.35, 0.15 and -0.08 ps at ff_cold, and to 1.05 ps or less at
every corner (runs diag_codes_casn). The branch drains then sit near 0.74 V instead of at sum and
sumr, and the branch mirrors lose the gain that the higher drain voltage had given them. At ff_cold
the k1 gain fell from 1.86 to 1.64 ns/V, the k2 gain from 0.37 to 0.22 ns/V, and the k1 slope
mismatch rose from 5.5 to 12.8 % (relock bench, summer and memory parts, run relock_summer of that
trial). Lowering the reciprocal cell's emitter resistors to about 32 Ohm brought the mismatch to
1.9 %, but the k1 gain fell to 1.53 ns/V (0.109 ns/V a code). That trial was not kept, because
the code ranges at ss_hot would then need a new gain balance (the degeneration of both gm cells)
and a check against the calibration's range, which was not done. The shift is not yet a row of the
bench. It adds to the handover's offsets at the fast and cold corners.
