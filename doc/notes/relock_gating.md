# Relock pump gated by the detector difference

## Design

The relock pump conducts only while exactly one of UP and DN is asserted. A cycle without phase
error therefore switches nothing on the vc1 side, and the charge injection of the 160 um and 60 um
vc1 switches, which no sizing had brought below 100 fC (see the note on the relock pump's
zero-error charge), never reaches vc1.

- P (high for UP) and Q (low for DN) follow copies of the narrow pump's vctrl switch drivers
  through equal three-stage chains. Both chains rest while relock is low, which takes about
  0.33 mA of switching current out of the lock supply. The relock gate sits on the edge that does
  not open or close a window, so it adds no delay where it counts.
- Each vc1 switch gate is a three-input nand of P and Q (UP side), or a nand and an inverter of
  copies of P and Q taken one stage early (DN side), with a late copy of the other side as third
  input, which holds the window shut through the reset. Both sides thus reach their switch gate
  in the same number of stages after P and Q.
- The vc1 switch and its dump switch are the same device type and size and are driven to the same
  rails, so spr and snr sit at one voltage whether the current goes to vc1 or to rdump. This removed
  the low gain at vc1 = 0.5 V.
- Each dump switch follows its vc1 switch through one inverter. The inverter is skewed (strong nmos
  on the UP side, strong pmos on the DN side) so that the dump takes the current back as the vc1
  switch opens. Without the skew the source or sink node had no path for about one stage at the
  end of every window and pushed up to 330 fC extra into vc1.

## What failed

Two figures stay out of reach with this gating.

- The dead zone is 100 ps at tt and 189 ps at ss_hot against about 30 ps (figure
  relock_dead_zone_ps). A shorter window never pulls the switch gate far enough, because the hv
  gates need about 0.1 ns a stage and P and Q rise and fall in 150 to 200 ps. Before the DN gate
  took its inputs a stage early it had two stages more than the UP gate, and its dead zone was
  185 ps at tt.
- Above the dead zone the charge is not a straight line through the origin. Where it reaches the
  large-pulse slope it carries a fixed charge per pulse of up to several hundred fC, depending on
  the side and on vc1.

## Attempts

Schematic, tt, code 31, relock charge per cycle. The runs are hand runs of the bench's relock case
with a wider error sweep (folders under build/runs/tt). The slope is taken between 500 and
1000 ps of error, and the extra charge is the 500 ps charge less slope times 500 ps (positive
means more charge than the slope predicts).

| Attempt | Run | vc1 (V) | Charge at +100 / -100 ps (fC) | Extra charge UP / DN (fC) |
|---|---|---|---|---|
| Gating as first built, dump switch one inverter behind | ms50_1p25 | 1.25 | 9.5 / -0.5 | 0 / +128 |
| Same | exp_2p00 | 2.0 | 96 / -0.9 | +336 / +104 |
| Dump drivers as three-input gates, dump on one stage early | dumpfix_0p50 | 0.5 | 0.0 / -0.6 | -656 / -805 |
| Stronger nand pull-down, weaker opening pmos | tweak1_1p25 | 1.25 | 99 / -1.6 | +79 / +278 |
| Skewed dump inverters | skew1_1p25 | 1.25 | 0.2 / -0.5 | -61 / -57 |
| Same | skew1_2p00 | 2.0 | 53 / -0.4 | +262 / -81 |
| Both, with the chains gated on the opening edge | comb1_1p25 | 1.25 | 0.0 / -47 | -90 / +218 |
| Both, chains gated on the other edge | comb2_2p00 | 2.0 | 249 / 0.0 | +438 / +14 |
| As comb2 with the DN nand as first built | pump2_relock_1p25 (earlier run) | 1.25 | 109 / -0.3 | +77 / -146 |
| UP nand back to its first strength, DN gate inputs a stage early | dnx_1p25 | 1.25 | 3.7 / -25 | -25 / +122 |
| As dnx with the UP gate's opening pmos at 24 um instead of 6 um (kept) | fupa24_1p25 | 1.25 | 0.1 / -33 | |

The kept version's stronger opening pmos costs about 30 ps of UP dead zone at tt (+200 ps gives
215 fC against 275 fC) and keeps the UP gate's dip at zero error off the switch at ff_hot_low, where
the relock zero-error charge at 2.0 V fell from 1.36 fC (6 um) and 0.47 fC (12 um) to 0.03 fC
(runs pump2_relock31_2p00, fupa_2p00 and fupa24_2p00 under build/runs/ff_hot_low).

The three-input dump drivers left the dump switch on through much of each window, so up to half
of the current went to rdump. Making the UP nand stronger shortens the UP dead zone to about 50 ps,
but its dip at zero error then reaches the pmos switch threshold at vc1 = 2.0 V (see the note on the
relock pump's zero-error charge inside its dead zone), so it was undone. The dnx version gives
-25 fC at -100 ps and -239 fC at -150 ps on the DN side, and 3.7 fC at +100 ps and 120 fC at
+150 ps on the UP side, so the UP side now sets the dead zone (run dnx_1p25). At ss_hot the UP
side still gives only 7.6 fC at +150 ps (run dnx_1p25 under build/runs/ss_hot).

## Status

Open. Zero-error charge, ramp zero-error charge and the gain flatness now meet their limits at tt
(see the pump bench note for all five corners). The dead zone and the charge per pulse do not, and
gates of hv devices will not resolve a window of 30 ps. Two ways remain: steer the current by two
series switches, each driven by a full-width UP or DN pulse, so that no short pulse passes a gate
(the node between them then needs a dummy or a reset to keep its charge out of vc1), or build the
gating in the 1.2 V domain, which would need the detector to provide UP and not DN, and DN and not
UP, on ports of their own.
