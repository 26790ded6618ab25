# Reference spur

The spur bench (benches/run_spur.py, decks in benches/spur/) puts the detector, both level shifters, the narrow pump at its lock code, the loop filter, ref_delay and the state feedback at its zero codes on transistors at the corner, with the bias block and the DAC at the lock code. The relock pump is off, the gear open and the preset off, as in lock. The ring is replaced by its load on vctrl, a capacitor of ring_vctrl_cap_f from the ring bench. The reference and fb come from 50 Ohm sources with 30 ps edges, and fb stands for the divider's output. Each run folder holds its deck with the corner's header and the cells beside it (header.spice, cells.spice), so `ngspice -b deck.spice` repeats it by hand.

## Lock condition

The loop is open, so fb must be placed where the net charge per cycle is zero. A held run (lock_search.spice) holds vctrl at the lock voltage and gives fb two lags in turn, 50 ps either side of the relock bench's nominal delay. With vctrl held every cycle starts from the same state, so one run gives the net charge at two detector errors. The secant through them gives the error of zero charge, and fb's lag follows the error one to one because ref_out does not depend on fb.

The detector is held in reset for the first 3.5 cycles in both decks, because the summer's hold starts empty at the operating point and ref_delay settles only by the fourth reference edge.

## Ripple

The ripple run (ripple.spice) starts the filter at the lock voltage, places fb at the lag found, and runs ten cycles. The ripple repeats from the second cycle after the release. Its component at 125 MHz is fitted over the last three cycles together with a straight line and the harmonics, so that a slow drift of the filter's charge does not enter the tone, and the two cycles before are fitted again to show that it has settled. The spur is narrowband FM of the ring: beta = K V / fref, spur = 20 log10(beta / 2), with K the ring gain at the lock point.

## Results

Schematic (transistors), spur bench runs build/runs/CORNER/spur_search and spur_ripple, with the block figures of the loop bench's block stage at the same corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -44.0 | -42.7 | -43.7 |
| Ripple at 125 MHz (mV) | 2.56 | 3.67 | 2.40 |
| The two cycles before (mV) | 2.47 | 3.56 | 2.29 |
| Ring gain (MHz/V) | 614 | 500 | 683 |
| Static offset, fb after ref_out (ps) | 40.2 | 33.5 | 22.4 |
| Net charge left per cycle (fC) | -0.39 | -0.40 | -0.38 |
| CPU minutes | 2.53 | 1.84 | 2.62 |

The specification allows -32 dBc. The ripple within a cycle is about 26 mV peak to peak at tt, most of it in harmonics above 125 MHz.

## Static offset

At zero detector error the held vctrl takes about -1.9 fC a cycle at tt (held run spur_search: -3.56 fC at -37.3 ps and +0.91 fC at +62.4 ps). It comes during the pump's pulses and their switching edges, 0.5 to 2.0 ns after ref_out, and nothing flows after them. About 0.44 fC of it is the narrow pump's up and dn mismatch at the lock voltage (0.50 uA net with both switches on, noise bench's pump run, over the 0.89 ns overlap). The rest is not yet apportioned between the level shifters' edges and the pump's switches. The loop therefore locks with fb 22 to 40 ps behind ref_out, against the 5 ps that the architecture allows the narrow pump, so the offset budget of the handover needs a look.

The ripple run still shows -0.4 fC a cycle on the filter at the lag found (from C1 and C2 and the drift of their voltages), about 9 ps of error, because the held secant does not carry the filter's own ripple.

## Bench faults met on the way

- Without rshunt the operating point of the assembly ended in NaN in the bias block's HBTs and the transient did not start (run spur_search0, tt). The decks use rshunt = 1e12, as the relock bench's summer decks do.
- The first search paired each ref_out edge with the fb edge of the same index, which counted one fb edge from before the release and gave -7956 ps of offset. Edges are now paired with the nearest one.
