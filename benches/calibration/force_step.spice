* CALIBRATION LOOP-GAIN STEP, FORCED UP INTO THE FREE FILTER
.include header.spice
.include cells.spice

* The filter is preset at preset_code with the detector held reset, as the calibration leaves it.
* The preset falls at release, force_up holds UP from force_on to force_off, and vctrl is read at
* read; benches/run_calibration.py sets these times from the logic's constants. The ring is its load
* on vctrl, c_ring, and relock is low, as in calibration.
.param icp=$icp preset_code=$preset_code c_ring=$c_ring
.param period=$period first=$first edge=30p
.param release=$release force_on=$force_on force_off=$force_off read=$read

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
* Static through the step, so they sit on the analog rail as the level shifters leave them.
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * (floor(icp / 32) - 2 * floor(icp / 64))}
vicp6 icp6 0 {vdd * floor(icp / 64)}
vvr0 vr0 0 {vdd * (preset_code - 2 * floor(preset_code / 2))}
vvr1 vr1 0 {vdd * (floor(preset_code / 2) - 2 * floor(preset_code / 4))}
vvr2 vr2 0 {vdd * (floor(preset_code / 4) - 2 * floor(preset_code / 8))}
vvr3 vr3 0 {vdd * (floor(preset_code / 8) - 2 * floor(preset_code / 16))}
vvr4 vr4 0 {vdd * (floor(preset_code / 16) - 2 * floor(preset_code / 32))}
vvr5 vr5 0 {vdd * (floor(preset_code / 32) - 2 * floor(preset_code / 64))}
vvr6 vr6 0 {vdd * floor(preset_code / 64)}
xdac avdd 0 vr6 vr5 vr4 vr3 vr2 vr1 vr0 vdac vref_dac

* CLOCKS AND LOGIC OUTPUTS
* ref_in and fb come through 50 Ohm with 30 ps edges. The detector stays reset for the whole run.
vref ref_src 0 pulse(0 {dvdd} {first} {edge} {edge} {period / 2 - edge} {period})
vfb fb_src 0 pulse(0 {dvdd} {first + 2n} {edge} {edge} {period / 2 - edge} {period})
rref ref_src ref_in 50
rfb fb_src fb 50
vrst rst 0 {dvdd}
vforce force_up 0 pwl(0 0 {force_on} 0 {force_on + edge} {dvdd} {force_off} {dvdd} {force_off + edge} 0)
vpreset preset 0 pwl(0 {dvdd} {release} {dvdd} {release + edge} 0)

* REFERENCE PATH AND DETECTOR
xdelay ref_in ref_out sample istarve 0 osc_out dvdd 0 ref_delay
xpfd dvdd 0 ref_out fb up up_pfdb dn dn_pfdb wide force_up rst pfd
cwide wide 0 5f
xls_up dvdd avdd 0 up up_h upb_h level_shifter
xls_dn dvdd avdd 0 dn dn_h dnb_h level_shifter
xls_preset dvdd avdd 0 preset preset_h preset_hb level_shifter

* PUMP, FILTER AND STATE FEEDBACK
* Relock, boost, ramp, gear, engage and the feedback codes are low, as the calibration holds them.
* The pump's two outputs pass through sense sources, so that the charge it puts into each filter
* node can be read.
xpump avdd 0 up_h upb_h dn_h dnb_h icp6 icp5 icp4 icp3 icp2 icp1 icp0 0 0 0 0 0 0 0 0 0 0 pump_vctrl pump_vc1 ib_cp charge_pump
vpump_vctrl pump_vctrl vctrl 0
vpump_vc1 pump_vc1 vc1 0
xfilter vctrl vc1 vdac 0 preset_h avdd 0 loop_filter
xfeedback vc1 vctrl vdac sample 0 0 avdd 0 0 0 0 0 0 0 0 0 0 0 0 istarve ib_sf avdd dvdd 0 state_feedback
cring vctrl 0 {c_ring}

* Without rshunt the operating point ends in NaN in the bias block's HBTs, as in the relock
* bench's summer decks.
.option method=trap rshunt=1e12 klu
.tran 5p {read} 0 50p
.control
run
meas tran v_preset find v(vctrl) at=$before
meas tran v_read find v(vctrl) at=$read
meas tran v_read_early find v(vctrl) at=$early
meas tran vc1_read find v(vc1) at=$read
meas tran q_vctrl integ i(vpump_vctrl) from=$release to=$read
meas tran q_vc1 integ i(vpump_vc1) from=$release to=$read
print v_preset v_read v_read_early vc1_read q_vctrl q_vc1
set wr_singlescale
set wr_vecnames
wrdata force_step.txt v(vctrl) v(vc1) i(vpump_vctrl) i(vpump_vc1) v(up_h) v(preset_h)
quit
.endc
.end
