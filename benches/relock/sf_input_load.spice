* state_feedback capacitance on vctrl and vc1, engaged

* SUPPLIES AND CONTROLS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vvr vr 0 1.25
Vengage engage 0 pwl(0 0 0.5n 0 0.6n {vdd})
Iib 0 ib 50u
Vist ist 0 0.5

* INPUTS, ONE 10 MV RAMP EACH
* An operating point taken engaged leaves the b plates floating and does not converge at every
* corner, so the block is engaged after the operating point and the charge drawn by a slow ramp
* gives the capacitance.
Vct vctrl 0 pwl(0 1.25 10n 1.25 12n 1.26)
Vc1 vc1 0 1.25
Xsf vc1 vctrl vr low engage low low low low high high high low low low high low high low ist ib avdd dvdd 0 state_feedback
Vct_b vctrl_b 0 1.25
Vc1_b vc1_b 0 pwl(0 1.25 10n 1.25 12n 1.26)
Xsf_b vc1_b vctrl_b vr low engage low low low low high high high low low low high low high low ist_b ib_b avdd dvdd 0 state_feedback
Iib_b 0 ib_b 50u
Vist_b ist_b 0 0.5

.ic v(xsf.hold)=0.9 v(xsf_b.hold)=0.9
.options method=trap klu rshunt=1e12
.control
tran 20p 12n
meas tran q_vctrl integ i(vct) from=10n to=12n
meas tran q_vc1 integ i(vc1_b) from=10n to=12n
let cvctrl = -q_vctrl/0.01
let cvc1 = -q_vc1/0.01
echo "sf_c_vctrl_f = $&cvctrl"
echo "sf_c_vc1_f = $&cvc1"
.endc
.end
