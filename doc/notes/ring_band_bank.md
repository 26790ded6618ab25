# Ring band bank re-centred

The ring has 16 bands from a 4-bit binary MIM bank on every node, with vctrl trimming within a band from 0.5 to 2.0 V. A low code switches capacitance in, so band 0 is the slowest and band 15 the fastest, and 1/f grows by about one step for every unit switched in.

## What failed

- The first cut's bands reached 5.40 GHz at tt and 6.69 GHz at ff_cold (band 15 at 2.0 V), so the dividers had to count to 7 GHz.
- Band 0 at 0.5 V ran at 2.16 GHz at ff_hot_low, so 2.0 GHz was out of reach there.
- The ring nodes carried a 6 fF wire estimate and the bank's bottom plates none, although the kit's cap_cmim has no plate parasitics of its own.

Hand runs of the first-cut netlists in the new testbench gave the same picture (schematic): 1.61 to 5.42 GHz at tt, 2.18 GHz for band 0 at ff_hot_low, and 4.35 GHz for band 15 at ss_hot.

## Cause

Two effects set how far the bank must reach.

- rppd and MIM each vary by 10 % between their corners, so the same band and control voltage run about 1.5 times faster at ff_cold than at ss_hot. A band 15 that keeps a margin above 3.0 GHz at ss_hot therefore lands near 6 GHz at ff_cold. This part cannot be removed.
- The fixed track tail was a PTAT mirror, while the latch and added track currents are set by vctrl across rppd. At 125 C the PTAT tail grows against the control currents and the tuning ratio of a band shrank to 1.18 (ss_hot, band 15). At 2.375 V and 125 C the latch is weak and band 0 ran fast, which put ff_hot_low above 2.0 GHz. At -40 C the ratio grew to 1.56 (ff_cold, band 0).

## Fix

- The fixed track tail is now a 2 kOhm rppd. The tail current follows (avdd - Vbe)/R like the control currents, so the tuning ratio of a band stays between 1.27 and 1.48 at every corner. The note on the CML swing at 125 C gives the reason for the resistor tails.
- The wire estimates are 14 fF on every ring node (stage wiring, the route to the bank, the tap stub and the MIM top plates) and 1 to 2 fF on every bank bottom plate with its switch drain.
- The fixed MIM is 20 fF a node (was 30 fF), and the bank unit is 2.7 x 2.6 um, about 11 fF, with binary weights by length.
- All 16 codes stay in use. The step from one band to the next is 4 % at band 0 and 9 % at band 15 (tt), well inside the half-span overlap.

## Margin for the drawn ring

The extracted ring will carry more capacitance than the estimates. We kept 31 % of reach above 3.0 GHz at ss_hot (3.92 GHz for band 15 at 2.0 V). Hand runs of that point at ss_hot (schematic) show how much the drawn ring may add:

| Ring node load | Band 15 at 2.0 V, ss_hot |
|---|---|
| no wire estimates | 4.79 GHz |
| estimates as drawn here | 3.92 GHz |
| estimates + 20 fF a node | 3.25 GHz |
| estimates + 40 fF a node | 2.78 GHz |

So the drawn ring reaches 3.0 GHz at ss_hot as long as extraction adds no more than about 30 fF a node beyond the estimates, which is 0.63 of the bare schematic. The fixed 20 fF MIM is the second reserve, because it can be trimmed in layout by what extraction adds. A margin for the low end of the tool notes' 0.45 to 0.8 would need 6.7 GHz at ss_hot without estimates and would put band 15 near 8.6 GHz at ff_cold.

The low end needs no extraction margin, since extraction only slows the ring. Band 0 at 0.5 V stays at or below 1.84 GHz at every corner.

## Result

Ring bench (schematic, `SIGNOFF_CORNER=CORNER python3 benches/run_ring.py`, runs build/runs/CORNER/ring_band00 to ring_band15):

| Corner | Band 0 at 0.5 V | Band 15 at 2.0 V | Least overlap | Least span, 2 to 3 GHz bands | Least span, all bands |
|---|---|---|---|---|---|
| tt | 1.516 GHz | 4.964 GHz | 71.5 % | 602 MHz | 602 MHz |
| ss_hot | 1.284 GHz | 3.916 GHz | 70.6 % | 518 MHz | 436 MHz |
| ff_cold | 1.784 GHz | 6.158 GHz | 74.1 % | 833 MHz | 833 MHz |
| ss_cold | 1.302 GHz | 4.385 GHz | 66.7 % | 538 MHz | 477 MHz |
| ff_hot_low | 1.838 GHz | 5.465 GHz | 74.2 % | 688 MHz | 688 MHz |

The only span under 450 MHz is that of band 0 at ss_hot (436 MHz, 1.28 to 1.72 GHz), which lies wholly below 2.0 GHz. Every band that reaches into 2.0 to 3.0 GHz spans at least 518 MHz, and adjacent bands overlap by at least 66 % of the wider span.

The frequencies are read 1.5 to 3 ns after each point starts, before the HBTs have reached their operating temperature. Runs of 40 ns at tt (band 0 at 0.5 V) and ss_hot (band 13 at 0.5 V) settle 0.5 to 0.7 % above the value read at 2 ns (schematic).

The control section has since been rebuilt for bandwidth (see the note on the ring's control bandwidth), and the current figures are in the note on the ring at the corners. Band 15 at 2.0 V at ss_hot is now 3.78 GHz. Scaling the table of extra node load above by 3.78/3.92, which assumes that the added load slows the new ring in the same proportion (not rerun), the drawn ring reaches 3.0 GHz at ss_hot with up to about 25 fF a node beyond the estimates, against about 30 fF before.
