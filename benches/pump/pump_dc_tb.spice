* CHARGE PUMP DC CURRENTS AND FILTER LOADS
* vctrl is swept, and vc1 follows it through a unity VCVS whose current is the relock current.
* The loads are taken with relock low, as in lock and calibration: vctrl's at 100 MHz, and vc1's
* at 1 MHz, where the filter bench takes C1.
Va avdd 0 $vdd
Ib avdd ib 50u
Vup up 0 0
Vupb upb 0 $vdd
Vdn dn 0 0
Vdnb dnb 0 $vdd
$codes
Vramp2 ramp2 0 0
Vramp1 ramp1 0 0
Vramp0 ramp0 0 0
Vrl relock 0 $vdd
Vc vctrl 0 dc 1.25 ac 1
Ec1 vc1 0 vctrl 0 1
X1 avdd 0 up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 boost5 boost4 boost3 boost2 boost1 boost0 ramp2 ramp1 ramp0 relock vctrl vc1 ib charge_pump

.control
$sweeps
alter Vrl dc=0
ac lin 1 100meg 100meg
let pump_vctrl_cap_f = abs(imag(i(Vc))) / (2 * 3.14159265 * 100e6)
print pump_vctrl_cap_f
ac lin 1 1meg 1meg
let pump_vc1_cap_f = abs(imag(i(Ec1))) / (2 * 3.14159265 * 1e6)
print pump_vc1_cap_f
.endc
.end
