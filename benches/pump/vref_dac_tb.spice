* VREF_DAC LEVELS AND PRESET SETTLING
* The code steps from 0 to 127 at 10 ns into C1 plus the summer input, then the levels are read
* by operating points at codes 0, 64 and 127.
Va avdd 0 $vdd
$codes
X1 avdd 0 code6 code5 code4 code3 code2 code1 code0 vr vref_dac
Cload vr 0 3.2p

.control
tran 0.2n 200n 0 0.5n
meas tran vr_final find v(vr) at=199n
meas tran t_settle when v(vr)=$settle_level rise=1
let dac_settle_1pct_s = t_settle - 10n
print dac_settle_1pct_s
$levels
.endc
.end
