# Calibration's forced step on the relock dump capacitors

## What failed

Calibration step 4 forces UP for FORCE_CYCLES cycles at ICP_CAL and counts how far fb speeds up (CAL_PUMP), and the logic writes BOOST = round(BOOST_NUM / CAL_PUMP) and ICP = round(ICP_NUM / CAL_PUMP). We ran that step on the schematic for the first time with the model bench's calibration run (benches/run_calibration.py), at N = 20 in the band that the model bench picks. The step came out a quarter of what the constants assume, and BOOST landed above its top code at every corner, so every cold start would end in FAIL.

| Corner | vctrl step (mV) | Capacitance the step sees (pF) | Model's C1 + C2 (pF) | CAL_PUMP | BOOST | ICP |
|---|---|---|---|---|---|---|
| tt | 80.2 | 12.1 | 3.50 | 22 | 108 | 87 |
| ss_hot | 62.5 | 13.3 | 3.82 | 15 | 158 | 127 |
| ff_cold | 98.6 | 11.0 | 3.19 | 29 | 82 | 66 |

These are hand runs on the tree of 50285c1 with the block figures of the model bench runs listed below, and the constants of the reference plant of b799d57. Of the 0.97 pC that the narrow pump put into vctrl at tt, 0.71 pC went on into the pump's vc1 port.

## Cause

Xrdz_n and Xrdz_p joined rdump and its two 4 pF MIMs to vc1 whenever relock was low, so that the first relock cycle would start with rdump at vc1. Relock is low in calibration and in lock, so the forced charge spread over C1 and the 8 pF, and the narrow loop worked against the same 11 pF (the narrow run below). The model took C1 from the filter bench alone, and the logic bench's plant is the model's, so no bench saw it.

## Fix

The two switches are gone. Two 4 uA tails from the narrow pump's reference gates (Xrn_keep and Xrp_keep) keep the relock dump buffer running while its own tails are off, so rdump follows vc1 with no switch between them. This costs 8 uA in lock. The pump bench now measures the pump's vc1 port with relock low (cp_vc1_cap_ff, 236 fF at tt), and the model's C1 is the filter's C1 plus that port and the summer's input.

Model bench by hand at each corner (`signoff sim signoff/faiplace.toml model --corner CORNER`, schematic, tree of d9557ef):

| Corner | vctrl step (mV) | Capacitance the step sees (pF) | Model's C1 + C2 (pF) | CAL_PUMP | BOOST (design) | ICP (design) |
|---|---|---|---|---|---|---|
| tt | 272.8 | 3.46 | 3.50 | 76 | 31 (27.1) | 25 (19.95) |
| ss_hot | 216.0 | 3.77 | 3.82 | 51 | 47 (37.0) | 37 (24.6) |
| ff_cold | 329.7 | 3.16 | 3.19 | 95 | 25 (21.8) | 20 (17.8) |

The capacitance now agrees with the model's within 1.5 %, and BOOST is in range. The narrow loop alone settles the settling run's 90 degree step at tt in 45 cycles on transistors, as the model does on the same blocks, where it took 91 with the capacitors on vc1 (make narrow, doc/notes/narrow_acquisition.md).

The bias block's operating point then failed at tt in the noise bench's two pump decks, as it had in the spur decks, and both decks take rshunt = 1e12 as those do.

## What is left

BOOST at ss_hot and ICP at tt and ss_hot are still more than 20 % over the model's design values. The forced pulse crosses R1 (33.6 kOhm at tt) with the gear open, which puts vctrl 1.7 V above vc1, beyond the narrow pump's compliance for 13 to 16 ns of its 24 ns.

| Corner | Peak vctrl (V) | Compliance (V) | Charge (pC) | Share of Icp times the pulse |
|---|---|---|---|---|
| tt | 2.42 | 2.20 | 0.94 | 77 % |
| ss_hot | 2.26 | 2.00 | 0.81 | 67 % |
| ff_cold | 2.58 | 2.35 | 1.04 | 84 % |

The model's plant holds the same compliance, so the logic bench sees that loss too, while the constants assume the whole charge. The calibration constants were not brought in line, and two attempts are recorded here.

1. The reference plant remade from the model bench run at tt above (C1 3.31 against 3.04 pF) gives BOOST_NUM 2381, ICP_NUM 1754, K1_NUM 111394 and K2_NUM 75876. With them the logic bench's rate change at ss_hot ended in FAIL at N = 22, because CAL_PUMP came out 37 instead of 38 and BOOST 64 (the open item boost_range_ss_hot).
2. ICP_CAL 6 over 12 cycles keeps the same charge with a quarter of the drop across R1. On the schematic the peak vctrl was 1.70, 1.62 and 1.89 V, and with constants from the same reference plant (BOOST_NUM 2286, ICP_NUM 1684) BOOST came out 26, 37 and 20 and ICP 19, 27 and 15 at tt, ss_hot and ff_cold, within 16 % of the design values at every corner. The logic bench then failed its relock timeout at tt twice. ICP there was 19, at its design value, against 28 with the present constants, and the narrow loop alone took a 375 ps error through zero to a 64 ps overshoot. The lock detector's four quiet cycles fell on the crossing, lock was declared and lost four cycles later.

The constants therefore stay those of b799d57 until the overshoot against the lock detector and the BOOST margin at ss_hot are mended (signoff/pending: calibration_force_compliance, calibration_constants, narrow_false_lock, boost_range_ss_hot).
