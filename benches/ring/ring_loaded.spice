* DIVIDER INPUT
* Stands in for the divide-by-2 input: its two emitter-follower bases with their 100 uA sinks.
* Tap 0 drives a biased copy and taps 1 to 3 an unbiased one, as in the top netlist.
.subckt divider_input in_p in_n sink avdd avss
xqp avdd in_p e_p avss npn13G2 Nx=1
xqn avdd in_n e_n avss npn13G2 Nx=1
xmp e_p sink avss avss sg13_hv_nmos w=8u l=1u ng=2 as=2.4e-12 ad=2.4e-12 ps=17.2e-6 pd=17.2e-6
xmn e_n sink avss avss sg13_hv_nmos w=8u l=1u ng=2 as=2.4e-12 ad=2.4e-12 ps=17.2e-6 pd=17.2e-6
cwp e_p avss 3f
cwn e_n avss 3f
.ends divider_input

* RING
* Each block has its own supply (vring, vtap, vlanebuf, vdivin) so that its current can be read.
* The samplers in the lane loads run from vlane, outside the IP. ibias comes from the bench.
xring vring 0 vctrl band3 band2 band1 band0 ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_vco
iring 0 ib_ring {ibias}

* TAP BUFFERS
xtap0 ph0 ph4 tap0_p tap0_n ib_tap0 vtap 0 tap_buffer
itap0 0 ib_tap0 {ibias}
xtap1 ph1 ph5 tap1_p tap1_n ib_tap1 vtap 0 tap_buffer
itap1 0 ib_tap1 {ibias}
xtap2 ph2 ph6 tap2_p tap2_n ib_tap2 vtap 0 tap_buffer
itap2 0 ib_tap2 {ibias}
xtap3 ph3 ph7 tap3_p tap3_n ib_tap3 vtap 0 tap_buffer
itap3 0 ib_tap3 {ibias}

* DIVIDER INPUTS
xmdiv sink_div sink_div 0 0 sg13_hv_nmos w=4u l=1u as=1.2e-12 ad=1.2e-12 ps=8.6e-6 pd=8.6e-6
idiv 0 sink_div {ibias}
xdiv0 tap0_p tap0_n sink_div vdivin 0 divider_input
xdiv1 tap1_p tap1_n 0 vdivin 0 divider_input
xdiv2 tap2_p tap2_n 0 vdivin 0 divider_input
xdiv3 tap3_p tap3_n 0 vdivin 0 divider_input

* LANE BUFFERS AND LANE LOADS
xlane0 tap0_p tap0_n lane0_p lane0_n ib_lane0 vlanebuf 0 lane_buffer
ilane0 0 ib_lane0 {ibias}
xload0 lane0_p lane0_n vlane 0 lane_load
xlane1 tap0_p tap0_n lane1_p lane1_n ib_lane1 vlanebuf 0 lane_buffer
ilane1 0 ib_lane1 {ibias}
xload1 lane1_p lane1_n vlane 0 lane_load
xlane2 tap0_p tap0_n lane2_p lane2_n ib_lane2 vlanebuf 0 lane_buffer
ilane2 0 ib_lane2 {ibias}
xload2 lane2_p lane2_n vlane 0 lane_load
xlane3 tap0_p tap0_n lane3_p lane3_n ib_lane3 vlanebuf 0 lane_buffer
ilane3 0 ib_lane3 {ibias}
xload3 lane3_p lane3_n vlane 0 lane_load
xlane4 tap1_p tap1_n lane4_p lane4_n ib_lane4 vlanebuf 0 lane_buffer
ilane4 0 ib_lane4 {ibias}
xload4 lane4_p lane4_n vlane 0 lane_load
xlane5 tap1_p tap1_n lane5_p lane5_n ib_lane5 vlanebuf 0 lane_buffer
ilane5 0 ib_lane5 {ibias}
xload5 lane5_p lane5_n vlane 0 lane_load
xlane6 tap1_p tap1_n lane6_p lane6_n ib_lane6 vlanebuf 0 lane_buffer
ilane6 0 ib_lane6 {ibias}
xload6 lane6_p lane6_n vlane 0 lane_load
xlane7 tap1_p tap1_n lane7_p lane7_n ib_lane7 vlanebuf 0 lane_buffer
ilane7 0 ib_lane7 {ibias}
xload7 lane7_p lane7_n vlane 0 lane_load
xlane8 tap2_p tap2_n lane8_p lane8_n ib_lane8 vlanebuf 0 lane_buffer
ilane8 0 ib_lane8 {ibias}
xload8 lane8_p lane8_n vlane 0 lane_load
xlane9 tap2_p tap2_n lane9_p lane9_n ib_lane9 vlanebuf 0 lane_buffer
ilane9 0 ib_lane9 {ibias}
xload9 lane9_p lane9_n vlane 0 lane_load
xlane10 tap2_p tap2_n lane10_p lane10_n ib_lane10 vlanebuf 0 lane_buffer
ilane10 0 ib_lane10 {ibias}
xload10 lane10_p lane10_n vlane 0 lane_load
xlane11 tap2_p tap2_n lane11_p lane11_n ib_lane11 vlanebuf 0 lane_buffer
ilane11 0 ib_lane11 {ibias}
xload11 lane11_p lane11_n vlane 0 lane_load
xlane12 tap3_p tap3_n lane12_p lane12_n ib_lane12 vlanebuf 0 lane_buffer
ilane12 0 ib_lane12 {ibias}
xload12 lane12_p lane12_n vlane 0 lane_load
xlane13 tap3_p tap3_n lane13_p lane13_n ib_lane13 vlanebuf 0 lane_buffer
ilane13 0 ib_lane13 {ibias}
xload13 lane13_p lane13_n vlane 0 lane_load
xlane14 tap3_p tap3_n lane14_p lane14_n ib_lane14 vlanebuf 0 lane_buffer
ilane14 0 ib_lane14 {ibias}
xload14 lane14_p lane14_n vlane 0 lane_load
xlane15 tap3_p tap3_n lane15_p lane15_n ib_lane15 vlanebuf 0 lane_buffer
ilane15 0 ib_lane15 {ibias}
xload15 lane15_p lane15_n vlane 0 lane_load
