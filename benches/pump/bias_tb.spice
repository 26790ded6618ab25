* BIAS START-UP AND OUTPUTS
* avdd ramps up with en low, en then rises, and every output feeds a diode-connected load.
Va avdd 0 pwl(0 0 200n $vdd)
Ven en 0 pwl(0 0 1u 0 1.02u $vdd)
X1 avdd 0 en $ports bias
$loads

.control
tran 1n 3u 0 5n
$measures
.endc
.end
