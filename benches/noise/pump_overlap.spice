* DETECTOR PULSES WITH REF AND FB TOGETHER, INTO THE NARROW PUMP
.include header.spice
.include cells.spice

* ref and fb arrive together through 50 Ohm with 30 ps edges, and vctrl is held at the lock
* voltage. The overlap of up and dn at the pump's inputs is the time the pump's noise reaches vctrl.
* rst holds the detector for the first nanosecond, so that the operating point has both pulses off.
.param vctrl_lock=1.25 icp=25 first=1.5n edge=30p

* SUPPLIES, BIAS AND CODES
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
xbias avdd 0 avdd ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias
xrring ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrm2c ib_m2c ib_m2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrsf ib_sf ib_sf 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vicp0 icp0 0 {vdd * (icp - 2 * floor(icp / 2))}
vicp1 icp1 0 {vdd * (floor(icp / 2) - 2 * floor(icp / 4))}
vicp2 icp2 0 {vdd * (floor(icp / 4) - 2 * floor(icp / 8))}
vicp3 icp3 0 {vdd * (floor(icp / 8) - 2 * floor(icp / 16))}
vicp4 icp4 0 {vdd * (floor(icp / 16) - 2 * floor(icp / 32))}
vicp5 icp5 0 {vdd * (floor(icp / 32) - 2 * floor(icp / 64))}
vicp6 icp6 0 {vdd * floor(icp / 64)}

* CLOCKS
vref ref_src 0 pwl(0 0 {first} 0 {first + edge} {dvdd})
vfb fb_src 0 pwl(0 0 {first} 0 {first + edge} {dvdd})
rref ref_src ref 50
rfb fb_src fb 50

* DETECTOR, LEVEL SHIFTERS AND PUMP
vrst rst 0 pwl(0 {dvdd} 1n {dvdd} {1n + edge} 0)
xpfd dvdd 0 ref fb up upb_pfd dn dnb_pfd wide 0 rst pfd
cwide wide 0 5f
xls_up dvdd avdd 0 up up_h upb_h level_shifter
xls_dn dvdd avdd 0 dn dn_h dnb_h level_shifter
xcp avdd 0 up_h upb_h dn_h dnb_h icp6 icp5 icp4 icp3 icp2 icp1 icp0 0 0 0 0 0 0 0 0 0 0 vctrl vc1 ib_cp charge_pump
vhold vctrl 0 {vctrl_lock}
vhold1 vc1 0 {vctrl_lock}

* Without rshunt the operating point ends in NaN in the bias block's HBTs at tt, as in the spur
* decks.
.option method=trap rshunt=1e12
.tran 5p {first + 4n} 0 5p
.control
run
let half = v(avdd)[0] / 2
meas tran up_width trig v(up_h) val=$&half rise=1 targ v(up_h) val=$&half fall=1
meas tran dn_width trig v(dn_h) val=$&half rise=1 targ v(dn_h) val=$&half fall=1
print up_width dn_width
quit
.endc
.end
