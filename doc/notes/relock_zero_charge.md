# Relock pump charge at zero error and gain at low vc1

## What failed

The relock pump must put under 4 fC into vc1 in a cycle without phase error at vc1 = 0.5, 1.25 and
2.0 V, and its charge per ns must stay within 10 % of its value at 1.25 V. With the new reference,
replica amplifier and cascoded sink (see the note on the ramp) the DC currents meet this: source and
sink match within 1 % and stay within 2 % of their 1.25 V value from 0.5 to 2.0 V at every corner
(schematic, pump bench, run pump2_dc). The transient figures do not.

| Corner | zero-error charge at 0.5 / 1.25 / 2.0 V (fC) | UP gain at 0.5 V against 1.25 V |
|---|---|---|
| tt | -827 / 50 / 345 | -41 % |
| ss_hot | -360 / 186 / 417 | -25 % |
| ff_cold | -879 / -88 / 289 | -61 % |
| ss_cold | -802 / 137 / 355 | -37 % |
| ff_hot_low | -545 / 117 / 403 | -32 % |

Schematic, pump bench, runs pump2_relock31_0p50, pump2_relock_1p25 and pump2_relock31_2p00, code 31.

## Cause

The charge comes from the switches, not from the currents. With ideal, equal 2.024 mA sources in
place of the source and the sink, and rdump held at vc1 by an ideal source, a cycle without error
still gave +189 fC at 1.25 V (schematic, diagnostic run at tt of the transmission-gate version
below). Two effects were found.

- A lone pmos vc1 switch, whose gate can only fall to ground, conducts at vc1 = 0.5 V only once spr
  has risen to 1.1 to 1.5 V. On the dump side spr sits near rdump, so every UP pulse first charges
  spr by about 0.8 V out of the source current. At 2.0 V the lone nmos sink switch does the same on
  snr. This is the large charge at the ends and the low UP gain at 0.5 V.
- Transmission gates remove that, but during make-before-break the current of each side divides
  between its vc1 gate and its dump gate according to their overdrive, which differs between the
  source side (spr above vc1) and the sink side (snr below it). The UP and DN pulses then deliver
  different charge even with identical drivers and gate timing within 5 ps.

With the real rdump buffer, rdump also moves by up to 0.1 V during a pulse of 500 ps, because the
lagging side's whole current flows through it, and make-before-break then connects vc1 to the
displaced rdump through two switches.

## Attempts

All at tt, code 31, relock charge in a cycle without error at 0.5 / 1.25 / 2.0 V, schematic, the
bench's relock case run on its own.

| Attempt | rdump | fC |
|---|---|---|
| Original switches and drivers, new reference | ideal source | -1395 / +30 / +415 |
| 480 um pmos switches in their own well, 120 um nmos | ideal source | -784 / - / +405 |
| Transmission gates (320 um pmos, 160 um nmos) on the original drivers | ideal source | -211 / +132 / +587 |
| Identical UP and DN drivers, output gate on E or L, dump gate on E and L | ideal source | +680 / +249 / +520 |
| As above with L 0.5 ns behind E, 160 um halves and half-size dummies on vc1 | ideal source | +248 / +164 / +152 |
| As above with the halves switched together by a cross-coupled pair and drivers twice as strong | ideal source | +143 / +120 / +146 |
| The same with the real buffer | buffer | +438 / +156 / -57 |
| Original switches and drivers, new reference, new buffer (kept) | buffer | -827 / 50 / 345 |

The dummies on vc1 changed the result by less than 5 fC, so direct gate coupling is not the cause.
The transmission-gate versions made the ends better and the middle worse, and with the real buffer
their gain at 0.5 V fell to 0.7 mA for both signs, so the original switches were kept. The
transmission gates, the identical drivers and the dummies added 44 devices to the pump.

## Status

Closed by gating the relock pump with the detector difference (see the note on the gated relock
pump). A cycle without error no longer switches the vc1 switches, and the zero-error charge fell
from hundreds of fC to under 0.01 fC at 0.5, 1.25 and 2.0 V at tt (schematic, pump bench, runs
pump2_relock31_0p50, pump2_relock_1p25 and pump2_relock31_2p00). Equal pmos (or nmos) switches to
vc1 and to rdump, driven to the same rails, put spr and snr at one voltage in both states and
removed the low gain at 0.5 V. The figures at every corner are in the note on the pump bench.
