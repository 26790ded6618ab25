# Reference spur

The spur bench (benches/run_spur.py, decks in benches/spur/) puts the detector, both level shifters, the narrow pump at its lock code, the loop filter, ref_delay and the state feedback at its zero codes on transistors at the corner, with the bias block and the DAC at the lock code. The relock pump is off, the gear open and the preset off, as in lock. The ring is replaced by its load on vctrl, a capacitor of ring_vctrl_cap_f from the ring bench. The reference and fb come from 50 Ohm sources with 30 ps edges, and fb stands for the divider's output. Each run folder holds its deck with the corner's header and the cells beside it (header.spice, cells.spice), so `ngspice -b deck.spice` repeats it by hand.

## Lock condition

The loop is open, so fb must be placed where the net charge per cycle is zero. A held run (lock_search.spice) holds both filter nodes at the lock voltage and gives fb two lags in turn, 50 ps either side of the relock bench's nominal delay. With both nodes held every cycle starts from the same state, so one run gives the net charge at two detector errors. The secant through them gives the error of zero charge, and fb's lag follows the error one to one because ref_out does not depend on fb. The pump's two outputs pass through sense sources, so the charge it puts into each filter node is read too.

The detector is held in reset for the first 3.5 cycles in both decks, because the summer's hold starts empty at the operating point and ref_delay settles only by the fourth reference edge.

## Ripple

The ripple run (ripple.spice) starts the filter at the lock voltage, places fb at the lag found, and runs ten cycles. Its component at 125 MHz is fitted over the last three cycles together with a straight line and the harmonics, so that a slow drift of the filter's charge does not enter the tone, and the two cycles before are fitted again to show that it has settled. The spur is narrowband FM of the ring: beta = K V / fref, spur = 20 log10(beta / 2), with K the ring gain at the lock point. The pump's charge into each filter node is read over whole cycles at the end of the run.

## Results

Schematic (transistors), spur bench runs build/runs/CORNER/spur_search and spur_ripple, with the block figures of the loop bench's block stage at the same corner.

| Figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| ref_spur_dbc | -44.0 | -42.7 | -43.5 |
| Ripple at 125 MHz (mV) | 2.56 | 3.67 | 2.43 |
| The two cycles before (mV) | 2.58 | 3.57 | 2.32 |
| Ring gain (MHz/V) | 614 | 500 | 683 |
| Static offset, fb after ref_out (ps) | 40.3 | 33.2 | 21.7 |
| Pump's charge into vctrl per cycle (fC) | -1.23 | -1.41 | -1.36 |
| Pump's charge into vc1 per cycle (fC) | +0.90 | +1.03 | +1.03 |
| Lock of the free filter, estimate (ps) | 67.8 | 61.7 | 55.1 |
| CPU minutes | 2.52 | 2.04 | 3.07 |

The specification allows -32 dBc. The ripple within a cycle is about 26 mV peak to peak at tt, most of it in harmonics above 125 MHz. Moving fb by 20 ps either way from the lag found (hand runs of the ripple deck at tt, build/runs/tt/spur_lag_minus and spur_lag_plus) gave -41.8 and -45.6 dBc.

## Static offset

With both filter nodes held, the pump takes about -1.9 fC a cycle at zero detector error at tt (held run spur_search: -3.55 fC at -37.4 ps and +0.86 fC at +61.4 ps, all of it through the vctrl port). It flows during the pump's pulses and their switching edges, 0.5 to 2.0 ns after ref_out, and nothing flows after them. About 0.44 fC of it is the narrow pump's up and dn mismatch at the lock voltage (0.50 uA net with both switches on, noise bench's pump run, over the 0.89 ns overlap). The rest is not yet apportioned between the level shifters' edges and the pump's switches. The held search therefore puts fb 22 to 40 ps behind ref_out at lock, and the free filter about 55 to 68 ps (below), against the 5 ps that the architecture allows the narrow pump, so the offset budget of the handover needs a look.

## Free filter against held nodes

With both filter nodes held, the pump's vc1 port carries under 0.02 fC a cycle. With the filter free it carried about +0.9 fC a cycle although the relock pump was off. That port was then a capacitor of 10.7 pF at 0.1 and 1 MHz, 6.5 pF at 10 MHz and 0.37 pF at 100 MHz (AC run of charge_pump alone at tt, relock low, vctrl at 1.17 V, build/runs/tt/pump_vc1_port_ac), which matched rdump's two 4 pF MIMs resting on vc1 through Xrdz, and as vc1 drifted that capacitance gave its charge back through the port. The MIMs have since left vc1 (doc/notes/calibration_dump_capacitance.md). The port is now 0.24 pF at 1 MHz at tt (pump bench, cp_vc1_cap_ff), the model's C1 includes it, and the spur run of the model bench at tt on d9557ef gives 0.08 fC a cycle through it. The runs below are those of the port at 10.7 pF.

Hand runs of the ripple deck for 24 cycles at tt, with fb 20 ps apart, reached a steady state within eight cycles after the release (build/runs/tt/spur_free24_lag0 and spur_free24_lag20):

| fb lag | Static offset | Into vctrl | Into vc1 |
|---|---|---|---|
| 2.2098 ns | 40 ps | -1.247 fC | +0.946 fC |
| 2.2298 ns | 60 ps | -0.529 fC | +0.403 fC |

Counting the port's 10.6 pF with C1, the filter's charge moves with the error at 35 uA, near the vctrl port's 36 uA, so the vc1 port adds no charge of its own. The vctrl port, however, takes 1.2 fC a cycle less with vctrl rippling than with vctrl held at the same error. The free filter would therefore lock about 35 ps later than the held search gives (75 ps at tt by these runs, 68 ps by the bench's estimate along the held slope), where the spur is lower, as the runs 20 ps either side show. The bench's spur is the figure at the held lock condition, and so on the high side.

## Bench faults met on the way

- Without rshunt the operating point of the assembly ended in NaN in the bias block's HBTs and the transient did not start (run spur_search0, tt). The decks use rshunt = 1e12, as the relock bench's summer decks do.
- The first search paired each ref_out edge with the fb edge of the same index, which counted one fb edge from before the release and gave -7956 ps of offset. Edges are now paired with the nearest one.
- The first search held only vctrl, which would miss charge into vc1 because C1 keeps it for many cycles. Holding vc1 as well changed the search's charges by under 0.02 fC at tt.
