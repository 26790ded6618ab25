* BIAS
* Every block has its own supply (vring, vtap, vlanebuf, vdiv, vbias) so that its current can be
* read. The samplers in the lane loads run from vlane, outside the IP.
xbias vbias 0 vbias ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias

* Outputs whose blocks are not in this bench end in a reference diode like the one they feed.
xrdiv23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrm2c ib_m2c ib_m2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrsf ib_sf ib_sf 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* RING
xring vring 0 vctrl band3 band2 band1 band0 ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_vco

* TAP BUFFERS
xtap0 ph0 ph4 tap0_p tap0_n vtap 0 tap_buffer
xtap1 ph1 ph5 tap1_p tap1_n vtap 0 tap_buffer
xtap2 ph2 ph6 tap2_p tap2_n vtap 0 tap_buffer
xtap3 ph3 ph7 tap3_p tap3_n vtap 0 tap_buffer

* DIVIDERS
* Tap 0 drives the divide-by-2 and taps 1 to 3 an unbiased copy, as in the top netlist.
xdiv0 tap0_p tap0_n div0_p div0_n ib_div2 vdiv 0 cml_div2
xdiv1 tap1_p tap1_n div1_p div1_n 0 vdiv 0 cml_div2
xdiv2 tap2_p tap2_n div2_p div2_n 0 vdiv 0 cml_div2
xdiv3 tap3_p tap3_n div3_p div3_n 0 vdiv 0 cml_div2

* LANE BUFFERS AND LANE LOADS
xlane0 tap0_p tap0_n lane0_p lane0_n vlanebuf 0 lane_buffer
xload0 lane0_p lane0_n vlane 0 lane_load
xlane1 tap0_p tap0_n lane1_p lane1_n vlanebuf 0 lane_buffer
xload1 lane1_p lane1_n vlane 0 lane_load
xlane2 tap0_p tap0_n lane2_p lane2_n vlanebuf 0 lane_buffer
xload2 lane2_p lane2_n vlane 0 lane_load
xlane3 tap0_p tap0_n lane3_p lane3_n vlanebuf 0 lane_buffer
xload3 lane3_p lane3_n vlane 0 lane_load
xlane4 tap1_p tap1_n lane4_p lane4_n vlanebuf 0 lane_buffer
xload4 lane4_p lane4_n vlane 0 lane_load
xlane5 tap1_p tap1_n lane5_p lane5_n vlanebuf 0 lane_buffer
xload5 lane5_p lane5_n vlane 0 lane_load
xlane6 tap1_p tap1_n lane6_p lane6_n vlanebuf 0 lane_buffer
xload6 lane6_p lane6_n vlane 0 lane_load
xlane7 tap1_p tap1_n lane7_p lane7_n vlanebuf 0 lane_buffer
xload7 lane7_p lane7_n vlane 0 lane_load
xlane8 tap2_p tap2_n lane8_p lane8_n vlanebuf 0 lane_buffer
xload8 lane8_p lane8_n vlane 0 lane_load
xlane9 tap2_p tap2_n lane9_p lane9_n vlanebuf 0 lane_buffer
xload9 lane9_p lane9_n vlane 0 lane_load
xlane10 tap2_p tap2_n lane10_p lane10_n vlanebuf 0 lane_buffer
xload10 lane10_p lane10_n vlane 0 lane_load
xlane11 tap2_p tap2_n lane11_p lane11_n vlanebuf 0 lane_buffer
xload11 lane11_p lane11_n vlane 0 lane_load
xlane12 tap3_p tap3_n lane12_p lane12_n vlanebuf 0 lane_buffer
xload12 lane12_p lane12_n vlane 0 lane_load
xlane13 tap3_p tap3_n lane13_p lane13_n vlanebuf 0 lane_buffer
xload13 lane13_p lane13_n vlane 0 lane_load
xlane14 tap3_p tap3_n lane14_p lane14_n vlanebuf 0 lane_buffer
xload14 lane14_p lane14_n vlane 0 lane_load
xlane15 tap3_p tap3_n lane15_p lane15_n vlanebuf 0 lane_buffer
xload15 lane15_p lane15_n vlane 0 lane_load
