.subckt faiplace_pll avdd dvdd avss ref_in fb wide osc_out
+ bias_en preset pfd_rst force_up engage relock gear retake vr_sel osc_en p0 p1 p2
+ k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0
+ boost5 boost4 boost3 boost2 boost1 boost0 ramp2 ramp1 ramp0 icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ band3 band2 band1 band0 vr6 vr5 vr4 vr3 vr2 vr1 vr0
+ lane0_p lane0_n lane1_p lane1_n lane2_p lane2_n lane3_p lane3_n
+ lane4_p lane4_n lane5_p lane5_n lane6_p lane6_n lane7_p lane7_n
+ lane8_p lane8_n lane9_p lane9_n lane10_p lane10_n lane11_p lane11_n
+ lane12_p lane12_n lane13_p lane13_n lane14_p lane14_n lane15_p lane15_n

* LEVEL SHIFTERS
xls_bias_en dvdd avdd avss bias_en bias_en_h bias_en_hb level_shifter
xls_preset dvdd avdd avss preset preset_h preset_hb level_shifter
xls_gear dvdd avdd avss gear gear_h gear_hb level_shifter
xls_engage dvdd avdd avss engage engage_h engage_hb level_shifter
xls_retake dvdd avdd avss retake retake_h retake_hb level_shifter
xls_vr_sel dvdd avdd avss vr_sel vr_sel_h vr_sel_hb level_shifter
xls_relock dvdd avdd avss relock relock_h relock_hb level_shifter
xls_p0 dvdd avdd avss p0 p0_h p0_hb level_shifter
xls_k1_5 dvdd avdd avss k1_5 k1_5_h k1_5_hb level_shifter
xls_k1_4 dvdd avdd avss k1_4 k1_4_h k1_4_hb level_shifter
xls_k1_3 dvdd avdd avss k1_3 k1_3_h k1_3_hb level_shifter
xls_k1_2 dvdd avdd avss k1_2 k1_2_h k1_2_hb level_shifter
xls_k1_1 dvdd avdd avss k1_1 k1_1_h k1_1_hb level_shifter
xls_k1_0 dvdd avdd avss k1_0 k1_0_h k1_0_hb level_shifter
xls_k2_5 dvdd avdd avss k2_5 k2_5_h k2_5_hb level_shifter
xls_k2_4 dvdd avdd avss k2_4 k2_4_h k2_4_hb level_shifter
xls_k2_3 dvdd avdd avss k2_3 k2_3_h k2_3_hb level_shifter
xls_k2_2 dvdd avdd avss k2_2 k2_2_h k2_2_hb level_shifter
xls_k2_1 dvdd avdd avss k2_1 k2_1_h k2_1_hb level_shifter
xls_k2_0 dvdd avdd avss k2_0 k2_0_h k2_0_hb level_shifter
xls_boost5 dvdd avdd avss boost5 boost5_h boost5_hb level_shifter
xls_boost4 dvdd avdd avss boost4 boost4_h boost4_hb level_shifter
xls_boost3 dvdd avdd avss boost3 boost3_h boost3_hb level_shifter
xls_boost2 dvdd avdd avss boost2 boost2_h boost2_hb level_shifter
xls_boost1 dvdd avdd avss boost1 boost1_h boost1_hb level_shifter
xls_boost0 dvdd avdd avss boost0 boost0_h boost0_hb level_shifter
xls_ramp2 dvdd avdd avss ramp2 ramp2_h ramp2_hb level_shifter
xls_ramp1 dvdd avdd avss ramp1 ramp1_h ramp1_hb level_shifter
xls_ramp0 dvdd avdd avss ramp0 ramp0_h ramp0_hb level_shifter
xls_icp6 dvdd avdd avss icp6 icp6_h icp6_hb level_shifter
xls_icp5 dvdd avdd avss icp5 icp5_h icp5_hb level_shifter
xls_icp4 dvdd avdd avss icp4 icp4_h icp4_hb level_shifter
xls_icp3 dvdd avdd avss icp3 icp3_h icp3_hb level_shifter
xls_icp2 dvdd avdd avss icp2 icp2_h icp2_hb level_shifter
xls_icp1 dvdd avdd avss icp1 icp1_h icp1_hb level_shifter
xls_icp0 dvdd avdd avss icp0 icp0_h icp0_hb level_shifter
xls_band3 dvdd avdd avss band3 band3_h band3_hb level_shifter
xls_band2 dvdd avdd avss band2 band2_h band2_hb level_shifter
xls_band1 dvdd avdd avss band1 band1_h band1_hb level_shifter
xls_band0 dvdd avdd avss band0 band0_h band0_hb level_shifter
xls_vr6 dvdd avdd avss vr6 vr6_h vr6_hb level_shifter
xls_vr5 dvdd avdd avss vr5 vr5_h vr5_hb level_shifter
xls_vr4 dvdd avdd avss vr4 vr4_h vr4_hb level_shifter
xls_vr3 dvdd avdd avss vr3 vr3_h vr3_hb level_shifter
xls_vr2 dvdd avdd avss vr2 vr2_h vr2_hb level_shifter
xls_vr1 dvdd avdd avss vr1 vr1_h vr1_hb level_shifter
xls_vr0 dvdd avdd avss vr0 vr0_h vr0_hb level_shifter
xls_up dvdd avdd avss up up_h upb_h level_shifter
xls_dn dvdd avdd avss dn dn_h dnb_h level_shifter

* BIAS AND REFERENCE
xbias avdd avss bias_en_h ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias
xdac avdd avss vr6_h vr5_h vr4_h vr3_h vr2_h vr1_h vr0_h vdac vref_dac

* REFERENCE PATH AND DETECTOR
xdelay ref_in ref_out sample istarve osc_en osc_out dvdd avss ref_delay
xpfd dvdd avss ref_out fb up up_pfdb dn dn_pfdb wide force_up pfd_rst pfd

* PUMP, FILTER, STATE FEEDBACK
xpump avdd avss up_h upb_h dn_h dnb_h icp6_h icp5_h icp4_h icp3_h icp2_h icp1_h icp0_h
+ boost5_h boost4_h boost3_h boost2_h boost1_h boost0_h ramp2_h ramp1_h ramp0_h relock_h vctrl vc1 ib_cp charge_pump
xfilter vctrl vc1 vdac gear_h preset_h avdd avss loop_filter
xfeedback vc1 vctrl vdac sample engage_h retake_h vr_sel_h
+ k1_5_h k1_4_h k1_3_h k1_2_h k1_1_h k1_0_h k2_5_h k2_4_h k2_3_h k2_2_h k2_1_h k2_0_h
+ istarve ib_sf avdd dvdd avss state_feedback

* RING AND PHASE BUFFERS
xring avdd avss vctrl band3_h band2_h band1_h band0_h ib_ring ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ring_vco
xtap0 ph0 ph4 tap0_p tap0_n avdd avss tap_buffer
xtap1 ph1 ph5 tap1_p tap1_n avdd avss tap_buffer
xtap2 ph2 ph6 tap2_p tap2_n avdd avss tap_buffer
xtap3 ph3 ph7 tap3_p tap3_n avdd avss tap_buffer
xlane0 tap0_p tap0_n lane0_p lane0_n avdd avss lane_buffer
xlane1 tap0_p tap0_n lane1_p lane1_n avdd avss lane_buffer
xlane2 tap0_p tap0_n lane2_p lane2_n avdd avss lane_buffer
xlane3 tap0_p tap0_n lane3_p lane3_n avdd avss lane_buffer
xlane4 tap1_p tap1_n lane4_p lane4_n avdd avss lane_buffer
xlane5 tap1_p tap1_n lane5_p lane5_n avdd avss lane_buffer
xlane6 tap1_p tap1_n lane6_p lane6_n avdd avss lane_buffer
xlane7 tap1_p tap1_n lane7_p lane7_n avdd avss lane_buffer
xlane8 tap2_p tap2_n lane8_p lane8_n avdd avss lane_buffer
xlane9 tap2_p tap2_n lane9_p lane9_n avdd avss lane_buffer
xlane10 tap2_p tap2_n lane10_p lane10_n avdd avss lane_buffer
xlane11 tap2_p tap2_n lane11_p lane11_n avdd avss lane_buffer
xlane12 tap3_p tap3_n lane12_p lane12_n avdd avss lane_buffer
xlane13 tap3_p tap3_n lane13_p lane13_n avdd avss lane_buffer
xlane14 tap3_p tap3_n lane14_p lane14_n avdd avss lane_buffer
xlane15 tap3_p tap3_n lane15_p lane15_n avdd avss lane_buffer

* DIVIDER CHAIN
* Taps 1 to 3 carry an unbiased divider so that every phase sees the same load.
xdiv2 tap0_p tap0_n div2_p div2_n ib_div2 avdd avss cml_div2
xdummy1 tap1_p tap1_n dummy1_p dummy1_n avss avdd avss cml_div2
xdummy2 tap2_p tap2_n dummy2_p dummy2_n avss avdd avss cml_div2
xdummy3 tap3_p tap3_n dummy3_p dummy3_n avss avdd avss cml_div2
xcell1 div2_p div2_n p0_h mod1_p mod1_n mod1_out cell1_p cell1_n ib_div23 avdd avss cml_div23
xdown cell1_p cell1_n cell1_clk ib_c2c avdd dvdd avss cml_to_cmos
xcell2 cell1_clk p1 mod3 mod2 cell2_out dvdd avss tspc_div23
xcell3 cell2_out p2 dvdd mod3 fb dvdd avss tspc_div23
xup mod2 mod1_p mod1_n ib_m2c avdd dvdd avss cmos_to_cml
.ends faiplace_pll
