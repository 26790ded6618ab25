* loop_filter small-signal R1, R1a, C1 and C2

* SUPPLIES
Vavdd avdd 0 {vdd}
Vvr vr 0 1.25
Vlow low 0 0
Vhigh high 0 {vdd}

* R1 AND C2, GEAR OPEN
Vdrive_a vctrl_a 0 dc 1.25 ac 1
Vhold_a vc1_a 0 dc 1.25
Xfilter_a vctrl_a vc1_a vr low low avdd 0 loop_filter

* R1A, GEAR CLOSED
Vdrive_b vctrl_b 0 dc 1.25 ac 1
Vhold_b vc1_b 0 dc 1.25
Xfilter_b vctrl_b vc1_b vr high low avdd 0 loop_filter

* C1
Vhold_c vctrl_c 0 dc 1.25
Vdrive_c vc1_c 0 dc 1.25 ac 1
Xfilter_c vctrl_c vc1_c vr low low avdd 0 loop_filter

.control
ac lin 1 1e3 1e3
let r1 = -1/real(i(vdrive_a))
let r1a = -1/real(i(vdrive_b))
echo "r1_ohm = $&r1"
echo "r1a_ohm = $&r1a"
ac lin 1 1e7 1e7
let c2 = -imag(i(vdrive_a))/(2*pi*1e7)
echo "c2_f = $&c2"
ac lin 1 1e6 1e6
let c1 = -imag(i(vdrive_c))/(2*pi*1e6)
echo "c1_f = $&c1"
.endc
.end
