# CML swing and saturation margin over temperature

Every CML stage of the chain takes a PTAT tail from the bias block into rppd loads, so its swing grows with absolute temperature, by a third from 27 C to 125 C. A data or hold transistor whose base sits at the high level while its collector is at the low level then has its base-collector junction forward-biased by the whole swing. Holding the swing would need tails that are not PTAT, which the bias block gives only to the pumps and the state feedback, so we keep the swing and check instead that no HBT of the chain comes near saturation.

## How the margin is measured

- The divider bench takes, for every HBT of cml_div2, cml_div23, cml_to_cmos and cmos_to_cml, the highest base-collector voltage it reaches while the chain counts, over the three input frequencies of the corner.
- The saturation onset is the forward base-collector voltage at which the collector current of one npn13G2 at 200 uA (a latch tail) has fallen 1 % below its value at zero base-collector voltage. The bench sweeps it at the corner on its own.
- The margin is the onset less the highest base-collector voltage. The bench prints the least margin as saturation_margin_v and the JSON it writes lists every device.

## Results

Highest base-collector voltage of each stage in volts, from the final runs of the divider bench (schematic, see the divider chain results note):

| Stage | tt | ss_hot | ff_cold | ss_cold | ff_hot_low |
|---|---|---|---|---|---|
| cml_div2 clock followers | 0.00 | 0.00 | 0.00 | 0.00 | 0.00 |
| cml_div2 master latch | 0.31 | 0.40 | 0.29 | 0.25 | 0.41 |
| cml_div2 slave latch | 0.30 | 0.39 | 0.28 | 0.25 | 0.40 |
| cml_div23 clock followers | 0.02 | 0.02 | 0.02 | 0.02 | 0.02 |
| cml_div23 A master | 0.31 | 0.41 | 0.28 | 0.25 | 0.42 |
| cml_div23 A slave | 0.32 | 0.42 | 0.29 | 0.25 | 0.42 |
| cml_div23 Mp master | 0.34 | 0.44 | 0.34 | 0.28 | 0.45 |
| cml_div23 Mp slave | 0.33 | 0.43 | 0.31 | 0.28 | 0.44 |
| cml_to_cmos followers | 0.02 | 0.03 | 0.02 | 0.02 | 0.03 |
| cmos_to_cml pair | 0.20 | 0.16 | 0.22 | 0.31 | 0.13 |
| cmos_to_cml cascodes | -0.21 | -0.09 | -0.27 | -0.28 | -0.07 |
| Saturation onset | 0.83 | 0.71 | 0.90 | 0.89 | 0.73 |
| Least margin | 0.49 | 0.27 | 0.57 | 0.58 | 0.28 |

The Mp master of cell 1 comes closest, 20 to 30 mV above the other latches, with a margin of 0.27 V at ss_hot and 0.28 V at ff_hot_low. The cmos_to_cml pair is the exception. Its bases sit at dvdd levels and its collectors one cascode Vbe below cas, so it comes closest at the cold corners, where that Vbe is largest.

At the hot corners the bias block is still settling while the chain counts (see the note on the divider bench run time), so the swing is still growing during the first windows. The highest values come from the later windows, where the chain current is within a few per cent of its final value.
