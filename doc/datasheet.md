# Faiplace datasheet

Faiplace is an integer-N charge-pump PLL on IHP SG13G2 that multiplies a 125 MHz reference by
N = 16 to 24 to 2.0 to 3.0 GHz and drives eight phases, 45 degrees apart, into four lanes. A
deadbeat state feedback is meant to relock it within a few reference cycles after a rate change, and
the loop then runs as a narrow third-order loop.

The relock does not meet that aim yet. On transistors the 90 degree relock has not settled after 32
reference cycles at any corner, and the divided phase rings with a period of five to seven cycles
and about 1.5 ns. The model settles the same step, but only in 30 to 39 cycles, because the relock
pump's dead zone (76 to 189 ps) leaves the last part of the error to the narrow pump.

The calibration's forced step gives BOOST and ICP inside their ranges at every corner, but BOOST
at ss_hot and ICP at tt and ss_hot lie more than 20 % over the model's design values (27.1 and 19.95
at tt, 37.0 and 24.6 at ss_hot, 21.8 and 17.8 at ff_cold), because the forced pulse drives vctrl past
the narrow pump's compliance through R1.

| Figure | Limit | tt | ss_hot | ff_cold | Source |
|---|---|---|---|---|---|
| Cycles to settle within 15 ps from 90 degrees, schematic | at most 24 | not settled in 32 | not settled in 32 | not settled in 32 | loop bench, settling run |
| Divided phase residual after the relock, schematic (ps) | at most 15 | 1606 | 1643 | 1738 | loop bench, settling run |
| Cycles to settle within 15 ps from 90 degrees, model | at most 24 | 30 | 33 | 39 | model bench |
| N step from 20 to 22, cycles to 1 %, model | at most 16 | 24 | 23 | 22 | model bench |
| Calibration's BOOST and ICP from the forced step, schematic (code) | 1 to 63 and 1 to 127, within 20 % of the model's design | 31 and 25 | 47 and 37 | 25 and 20 | model bench, calibration run |
| Relock pump dead zone, schematic (ps) | at most 30 | 100 | 189 | 76 | pump bench |

Every figure in this datasheet comes from the CI sign-off run of 6438472 (22 December 2026), the
same run as the README's results table and signoff/pending. The settling run has the ring and
dividers as an oscillator fitted to the ring bench and every other block on transistors. The model
bench takes its block figures from the schematic at the same corner.

No figure in this datasheet comes from an extracted layout, because the ring and its band bank are
not drawn yet. The other measured rows, with the run behind each figure, are in the results table of
README.md, and every row that is not met or not built is in signoff/pending.

## Operating conditions

These are the conditions the design is made for: the supplies, temperature, reference and N of the
specification, and the narrow loop of the plan's Narrow loop section. None is a measured figure.

| Parameter | Value |
|---|---|
| Analog supply avdd | 2.5 V plus or minus 5 % |
| Logic supply dvdd | 1.2 V plus or minus 5 % |
| Temperature | -40 to 125 C |
| Reference | 125 MHz, 1.2 V CMOS |
| N | 16 to 24 in steps of 2 (M = N/2 = 8 to 12) |
| Narrow loop | 6.25 MHz unity gain, 60 degrees of phase margin, at N = 20 and 500 MHz/V |

The ring gain at the lock point for N = 20 is 601, 477 and 738 MHz/V at tt, ss_hot and ff_cold
(schematic, ring bench).

## Ports

Currents and voltages in this table and the next are nominal design values of the netlists.

| Port | Direction | Level | Function |
|---|---|---|---|
| avdd, dvdd, avss | supply | | analog and logic supplies, common ground |
| ref_in | in | dvdd | reference clock |
| fb | out | dvdd | divided clock to the logic |
| wide | out | dvdd | detector error over the wide threshold in this cycle, valid at the falling reference edge |
| osc_out | out | dvdd | ref_delay oscillator for calibration |
| bias_en | in | dvdd | bias enable; low switches off the PTAT currents only, and the ring, pump and summer currents stay on |
| preset, pfd_rst, force_up | in | dvdd | filter preset to V_R, detector reset, forced UP |
| engage, relock, gear, retake, vr_sel | in | dvdd | state feedback, relock pump, gear switch, V_R retake, V_R source (1 = DAC) |
| osc_en | in | dvdd | closes ref_delay into an oscillator |
| p0, p1, p2 | in | dvdd | M - 8 |
| k1_5..k1_0, k2_5..k2_0 | in | dvdd | feedback codes, two's complement |
| boost5..boost0 | in | dvdd | relock pump, 64 uA a code |
| ramp2..ramp0 | in | dvdd | relock pump handover ramp, current (8 - r)/8 of the boost code's |
| icp6..icp0 | in | dvdd | narrow pump, 2 uA a code |
| band3..band0 | in | dvdd | ring band, 15 is the fastest |
| vr6..vr0 | in | dvdd | DAC code, 0.5 to 2.0 V at avdd = 2.5 V, in proportion to avdd |
| lane0_p/n .. lane15_p/n | out | CML | lane clocks; lane 4k+l carries phase k (k = 0 to 3) |

The wide threshold lies between 30 and 100 ps. The flag is low at 0, 10 and 30 ps and high at
100 ps of error of either sign at tt, ss_hot and ff_cold (schematic, pump bench, row wide_flag).

## Blocks

| Block | Supply | Function |
|---|---|---|
| bias | avdd | resistor-referenced current for the ring and its buffers, PTAT currents for the CML dividers and converters, Vbe-referenced currents for the pumps and the summer, and bias_en switches off the PTAT currents only |
| vref_dac | avdd | 7-bit R-2R DAC from avdd, 0.5 to 2.0 V at 2.5 V, for V_R and the filter preset |
| pfd | dvdd | tri-state detector with delayed reset and the wide flag |
| level_shifter | both | dvdd to avdd levels for UP/DN and codes |
| charge_pump | avdd | narrow steering pump into vctrl, relock pump into vc1 |
| loop_filter | avdd | R1 = R1a + R1b in rppd, C1 and C2 in cap_cmim, gear and preset switches |
| state_feedback | both | V_R hold, gm summer of V_C1 - V_R and V_C2 - V_R, held istarve |
| ref_delay | dvdd | current-starved reference delay, fixed sample delay, calibration oscillator |
| ring_vco | avdd | four-stage HBT CML ring, 4-bit MIM band bank, gate-input tuning |
| tap_buffer, lane_buffer | avdd | CML phase buffers, four and sixteen |
| cml_div2, cml_div23 | avdd | HBT CML divide-by-2 and the first divide-by-2/3 cell |
| cml_to_cmos, cmos_to_cml | both | clock down to TSPC, modulus up to CML |
| tspc_div23 | dvdd | second and third divide-by-2/3 cells |

## Relock sequence

| Step | Reference cycles | What happens |
|---|---|---|
| Preset | from reset, at least 24 after power-up | filter held at the DAC's V_R, detector held reset, relock pump at its boost code but idle |
| Relock | until lock | relock pump into vc1, gear closed, state feedback on with the preset codes |
| Lock detect | 5 | four cycles in a row with wide low, judged one cycle later from a rising-edge copy of the sample |
| Retake | 1 | V_R retaken from the held V_C1 |
| Settle | 2 | codes held |
| Ramp | 8 | k1 and k2 step to zero and the relock pump's reference current steps down by the ramp code, the gear opens at the step the model gives |
| Monitor | | narrow loop, loss of lock after three wide cycles in any eight |

A relock that has not declared lock after 64 reference cycles releases the state feedback (engage,
k1, k2 and the relock pump at zero, the gear open), and the narrow loop acquires alone. Lock is then
declared after four quiet cycles with no retake or ramp, and STATUS bit 6 (relock_timeout) stays set
until it is cleared.

After a loss of lock or a timeout the next relock takes V_R from the DAC, never from the held V_C1.

The cycle counts are those of the relock control in rtl/.

After power-up the preset must last at least 24 reference cycles, because the pumps' pmos mirrors
settle slowly after the supplies at ss_hot (doc/notes/loop_preset_length.md).
