* REF_DELAY STARVING CURRENT NOISE DURING THE RISING EDGE
.include header.spice
.include cells.spice

* The summer sits at its zero-code output, as in lock, and ref_in is high. Each ramp node is held
* at mid-supply with its starved inverter's input high, which is the bias of the three nmos
* discharges that carry the rising edge through the delay. The holding sources take the stage
* currents, and the h sources give stage 1's current and the sum of all three in V per A. sample
* is held high, so that the hold node tracks the summer at the operating point.
.param vctrl_lock=1.25 vr_code=64

* SUPPLIES, BIAS AND REFERENCE
va avdd 0 {vdd}
vd dvdd 0 {dvdd}
xbias avdd 0 avdd ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf bias
xrring ib_ring ib_ring 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv2 ib_div2 ib_div2 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrdiv23 ib_div23 ib_div23 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrc2c ib_c2c ib_c2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrm2c ib_m2c ib_m2c 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
xrcp ib_cp ib_cp 0 0 sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u
vvr0 vr0 0 {vdd * (vr_code - 2 * floor(vr_code / 2))}
vvr1 vr1 0 {vdd * (floor(vr_code / 2) - 2 * floor(vr_code / 4))}
vvr2 vr2 0 {vdd * (floor(vr_code / 4) - 2 * floor(vr_code / 8))}
vvr3 vr3 0 {vdd * (floor(vr_code / 8) - 2 * floor(vr_code / 16))}
vvr4 vr4 0 {vdd * (floor(vr_code / 16) - 2 * floor(vr_code / 32))}
vvr5 vr5 0 {vdd * (floor(vr_code / 32) - 2 * floor(vr_code / 64))}
vvr6 vr6 0 {vdd * floor(vr_code / 64)}
xdac avdd 0 vr6 vr5 vr4 vr3 vr2 vr1 vr0 vdac vref_dac

* FILTER STATES AND SUMMER
vvctrl vctrl 0 dc {vctrl_lock} ac 1
vvc1 vc1 0 {vctrl_lock}
vsample sample_sf 0 {dvdd}
xfeedback vc1 vctrl vdac sample_sf 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 istarve ib_sf avdd dvdd 0 state_feedback

* DELAY
vref ref_in 0 {dvdd}
xdelay ref_in ref_out sample istarve 0 osc_out dvdd 0 ref_delay
vst1 xdelay.st1 0 {dvdd}
vst2 xdelay.st2 0 {dvdd}
vst3 xdelay.st3 0 {dvdd}
vramp1 xdelay.ramp1 0 {dvdd / 2}
vramp2 xdelay.ramp2 0 {dvdd / 2}
vramp3 xdelay.ramp3 0 {dvdd / 2}
hstage n1 0 vramp1 1
hsum1 s1 0 vramp1 1
hsum2 s2 s1 vramp2 1
hsum3 nsum s2 vramp3 1

.control
set wr_singlescale
set wr_vecnames
op
let stage_current_a = i(vramp1)
let istarve_v = v(istarve)
print stage_current_a istarve_v
noise v(n1) vvctrl dec 10 1k 20g
setplot noise1
wrdata delay_stage.txt onoise_spectrum
setplot const
noise v(nsum) vvctrl dec 10 1k 20g
setplot noise3
wrdata delay_sum.txt onoise_spectrum
quit
.endc
.end
