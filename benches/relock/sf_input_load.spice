* state_feedback capacitance on vctrl and vc1, engaged

* SUPPLIES AND CONTROLS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vlow low 0 0
Vhigh high 0 {vdd}
Vvr vr 0 1.25
Iib 0 ib 50u
Vist ist 0 0.5

* INPUTS, ONE AC DRIVE EACH
Vct vctrl 0 dc 1.25 ac 1
Vc1 vc1 0 dc 1.25
Xsf vc1 vctrl vr low high low low low low high high high low low low high low high low ist ib avdd dvdd 0 state_feedback
Vct_b vctrl_b 0 dc 1.25
Vc1_b vc1_b 0 dc 1.25 ac 1
Xsf_b vc1_b vctrl_b vr low high low low low low high high high low low low high low high low ist_b ib_b avdd dvdd 0 state_feedback
Iib_b 0 ib_b 50u
Vist_b ist_b 0 0.5

.options klu rshunt=1e12
.control
ac lin 1 1e7 1e7
let cvctrl = -imag(i(vct))/(2*pi*1e7)
let cvc1 = -imag(i(vc1_b))/(2*pi*1e7)
echo "sf_c_vctrl_f = $&cvctrl"
echo "sf_c_vc1_f = $&cvc1"
.endc
.end
