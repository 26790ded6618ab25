* NARROW PUMP OUTPUT CURRENT NOISE AT THE LOCK BIAS
.include header.spice
.include cells.spice

* Lock voltage and narrow code. up_on and dn_on set the steering switches: both on is the state of
* the detector's reset overlap in lock, both off the rest of the cycle.
.param vctrl_lock=1.25 icp=25 up_on=1 dn_on=1

* SUPPLY, BIAS AND CODES
va avdd 0 {vdd}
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
vrelock relock 0 0

* STEERING
vup up 0 {vdd * up_on}
vupb upb 0 {vdd * (1 - up_on)}
vdn dn 0 {vdd * dn_on}
vdnb dnb 0 {vdd * (1 - dn_on)}

* HELD OUTPUTS
* vctrl is held at the lock voltage, and hout turns the holding source's current into volts.
vhold vctrl 0 dc {vctrl_lock} ac 1
vhold1 vc1 0 {vctrl_lock}
hout nout 0 vhold 1

xcp avdd 0 up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 0 0 0 0 0 0 0 0 0 relock vctrl vc1 ib_cp charge_pump

* Without rshunt the second operating point, both switches off, ends in NaN in the bias block's
* HBTs at tt, as in the spur decks.
.option rshunt=1e12
.control
set wr_singlescale
set wr_vecnames
op
let pump_on_a = i(vhold)
print pump_on_a
noise v(nout) vhold dec 10 1k 20g
setplot noise1
wrdata pump_on.txt onoise_spectrum
alterparam up_on=0
alterparam dn_on=0
reset
noise v(nout) vhold dec 10 1k 20g
setplot noise3
wrdata pump_off.txt onoise_spectrum
quit
.endc
.end
