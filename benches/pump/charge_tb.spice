* PFD, LEVEL SHIFTERS AND PUMP INTO HELD FILTER VOLTAGES
* ref and fb come through 50 Ohm with 30 ps edges. rst holds the PFD for the first 2 ns so the
* operating point starts with both pulses off. Where the ramp steps, its bits reach the pump through
* level shifters, as from the relock control. The filter nodes are held, so each cycle's charge is
* the integral of the holding source current.
Vd dvdd 0 $dvdd
Va avdd 0 $vdd
Vref ref_src 0 $ref_pwl
Vfb fb_src 0 $fb_pwl
Rref ref_src ref 50
Rfb fb_src fb 50
Vrst rst 0 $rst_pwl
Vfup force_up 0 $fup_pwl
Ib avdd ib 50u
$codes
$ramp
Vrl relock 0 $relock
Vhold vctrl 0 $vctrl
Vhold1 vc1 0 $vc1

Xpfd dvdd 0 ref fb up_l upb_l dn_l dnb_l wide force_up rst pfd
Xls_up dvdd avdd 0 up_l up upb level_shifter
Xls_dn dvdd avdd 0 dn_l dn dnb level_shifter
Cwide wide 0 5f
Xcp avdd 0 up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 boost5 boost4 boost3 boost2 boost1 boost0
+ ramp2 ramp1 ramp0 relock vctrl vc1 ib charge_pump

.control
tran $step $tstop 0 $max_step
wrdata charge.txt i(Vhold) i(Vhold1) v(wide) i(Va) i(Vd)
$measures
.endc
.end
