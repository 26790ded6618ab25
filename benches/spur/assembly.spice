* REFERENCE PATH, DETECTOR, PUMP AND FILTER IN LOCK
* Included by the spur decks, which set vctrl's load and the parameters below.

* SUPPLIES AND BIAS
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
xbias avdd 0 avdd ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias
xrring ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrm2c ib_m2c ib_m2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* REGISTER CODES
* Static in lock, so they sit on the analog rail as the level shifters leave them.
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * (floor(icp / 32) - 2 * floor(icp / 64))}
vicp6 icp6 0 {vdd * floor(icp / 64)}
vvr0 vr0 0 {vdd * (vr_code - 2 * floor(vr_code / 2))}
vvr1 vr1 0 {vdd * (floor(vr_code / 2) - 2 * floor(vr_code / 4))}
vvr2 vr2 0 {vdd * (floor(vr_code / 4) - 2 * floor(vr_code / 8))}
vvr3 vr3 0 {vdd * (floor(vr_code / 8) - 2 * floor(vr_code / 16))}
vvr4 vr4 0 {vdd * (floor(vr_code / 16) - 2 * floor(vr_code / 32))}
vvr5 vr5 0 {vdd * (floor(vr_code / 32) - 2 * floor(vr_code / 64))}
vvr6 vr6 0 {vdd * floor(vr_code / 64)}
xdac avdd 0 vr6 vr5 vr4 vr3 vr2 vr1 vr0 vdac vref_dac

* CLOCKS
* Both come through 50 Ohm with 30 ps edges. fb stands for the divider's output, and follows
* ref_in by fb_lag in even cycles and by fb_lag_odd in odd ones: two sources at twice the period
* in series. rst holds the detector until the summer's hold has settled ref_delay.
vref ref_src 0 pulse(0 {dvdd} {first} {edge} {edge} {period / 2 - edge} {period})
vfbeven fb_even 0 pulse(0 {dvdd} {first + fb_lag} {edge} {edge} {period / 2 - edge} {2 * period})
vfbodd fb_src fb_even pulse(0 {dvdd} {first + period + fb_lag_odd} {edge} {edge} {period / 2 - edge} {2 * period})
rref ref_src ref_in 50
rfb fb_src fb 50
vrst rst 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)

* REFERENCE PATH AND DETECTOR
xdelay ref_in ref_out sample istarve 0 osc_out dvdd 0 ref_delay
xpfd dvdd 0 ref_out fb up up_pfdb dn dn_pfdb wide 0 rst pfd
cwide wide 0 5f
xls_up dvdd avdd 0 up up_h upb_h level_shifter
xls_dn dvdd avdd 0 dn dn_h dnb_h level_shifter

* PUMP, FILTER AND STATE FEEDBACK
* The relock pump is off with its codes at zero, the gear is open, the preset is off and the
* feedback codes are zero, as in lock. The pump's two outputs pass through sense sources, so that
* the charge it puts into each filter node can be read.
xpump avdd 0 up_h upb_h dn_h dnb_h icp6 icp5 icp4 icp3 icp2 icp1 icp0 0 0 0 0 0 0 0 0 0 0 pump_vctrl pump_vc1 ib_cp charge_pump
vpump_vctrl pump_vctrl vctrl 0
vpump_vc1 pump_vc1 vc1 0
xfilter vctrl vc1 vdac 0 0 avdd 0 loop_filter
xfeedback vc1 vctrl vdac sample 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 istarve ib_sf avdd dvdd 0 state_feedback
