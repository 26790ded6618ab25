* loop_filter preset of vc1 and vctrl from vref_dac, from both ends of the range

* SUPPLIES AND CONTROLS
Vavdd avdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vlow low 0 0
Vhigh high 0 {vdd}

* PRESET
* avdd-level logic edge through 1k at 2 ns, with the gear closed as the relock control holds it
Vpreset preset_src 0 pwl(0 0 2n 0 2.1n {vdd})
Rpreset preset_src preset 1k

* UP: V_R AT THE TOP CODE, VC1 AND VCTRL FROM 0.5 V
Xdac_up avdd 0 high high high high high high high vr_up vref_dac
Xfilter_up vctrl_up vc1_up vr_up high preset avdd 0 loop_filter
Xsf_up vc1_up vctrl_up vr_up low low low high low low low low low low low low low low low low ist_up ib_up avdd dvdd 0 state_feedback
Iib_up 0 ib_up 50u
Vist_up ist_up 0 0.5
Cpump_up vctrl_up 0 75f    ; rest of C2: narrow pump output and ring control input

* DOWN: V_R AT CODE 0, VC1 AND VCTRL FROM 2.0 V
Xdac_down avdd 0 low low low low low low low vr_down vref_dac
Xfilter_down vctrl_down vc1_down vr_down high preset avdd 0 loop_filter
Xsf_down vc1_down vctrl_down vr_down low low low high low low low low low low low low low low low low ist_down ib_down avdd dvdd 0 state_feedback
Iib_down 0 ib_down 50u
Vist_down ist_down 0 0.5
Cpump_down vctrl_down 0 75f

.ic v(vc1_up)=0.5 v(vctrl_up)=0.5 v(vc1_down)=2.0 v(vctrl_down)=2.0
.ic v(xsf_up.hold)=0.9 v(xsf_down.hold)=0.9
.options method=trap klu rshunt=1e12
.control
tran 200p 102n
set wr_singlescale
set wr_vecnames
wrdata preset.txt v(preset) v(vr_up) v(vc1_up) v(vctrl_up) v(vr_down) v(vc1_down) v(vctrl_down)
.endc
.end
