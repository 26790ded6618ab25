* loop_filter charge into vctrl and vc1 when the gear opens

* SUPPLIES
Vavdd avdd 0 {vdd}
Vvr vr 0 1.25
Vlow low 0 0

* GEAR DRIVE
* avdd-level logic edge through 1k, opening at 50 ns
Vgear gear_src 0 pwl(0 {vdd} 50n {vdd} 50.1n 0)
Rgear gear_src gear 1k

* PINS HELD AT THREE CONTROL VOLTAGES
Vctrl_lo vctrl_lo 0 0.5
Vc1_lo vc1_lo 0 0.5
Xfilter_lo vctrl_lo vc1_lo vr gear low avdd 0 loop_filter
Vctrl_mid vctrl_mid 0 1.25
Vc1_mid vc1_mid 0 1.25
Xfilter_mid vctrl_mid vc1_mid vr gear low avdd 0 loop_filter
Vctrl_hi vctrl_hi 0 2.0
Vc1_hi vc1_hi 0 2.0
Xfilter_hi vctrl_hi vc1_hi vr gear low avdd 0 loop_filter

.options method=trap
.control
* 200 ps steps. Against 50 ps the charge into vctrl moved by under 0.01 fC and into vc1 by about
* 0.1 fC at ff_cold, and the run takes a third of the time.
tran 200p 600n

* Positive charge flows from the block into the pin.
meas tran q_vctrl_050 integ i(vctrl_lo) from=45n to=600n
meas tran q_vc1_050 integ i(vc1_lo) from=45n to=600n
meas tran q_vctrl_125 integ i(vctrl_mid) from=45n to=600n
meas tran q_vc1_125 integ i(vc1_mid) from=45n to=600n
meas tran q_vctrl_200 integ i(vctrl_hi) from=45n to=600n
meas tran q_vc1_200 integ i(vc1_hi) from=45n to=600n
meas tran fall_s trig v(xfilter_mid.gn) val=2.0 fall=1 targ v(xfilter_mid.gn) val=0.5 fall=1

* REPORT
let vctrl_050_fc = q_vctrl_050*1e15
echo "gear_q_vctrl_050_fc = $&vctrl_050_fc"
let vc1_050_fc = q_vc1_050*1e15
echo "gear_q_vc1_050_fc = $&vc1_050_fc"
let vctrl_125_fc = q_vctrl_125*1e15
echo "gear_q_vctrl_125_fc = $&vctrl_125_fc"
let vc1_125_fc = q_vc1_125*1e15
echo "gear_q_vc1_125_fc = $&vc1_125_fc"
let vctrl_200_fc = q_vctrl_200*1e15
echo "gear_q_vctrl_200_fc = $&vctrl_200_fc"
let vc1_200_fc = q_vc1_200*1e15
echo "gear_q_vc1_200_fc = $&vc1_200_fc"
echo "gear_edge_s = $&fall_s"
.endc
.end
