* Behavioural stand-ins for the leaf blocks, same ports, for closing the loop in benches only

* LEVEL SHIFTER
.subckt level_shifter_beh dvdd avdd avss in out outb
bout out avss v = v(avdd) * 0.5 * (1 + tanh(40 * (v(in, avss) - 0.5 * v(dvdd, avss))))
boutb outb avss v = v(avdd) - v(out, avss)
.ends level_shifter_beh

* BIAS
.subckt bias_beh avdd avss en ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf
iring avdd ib_ring 50u
idiv2 avdd ib_div2 50u
idiv23 avdd ib_div23 50u
ic2c avdd ib_c2c 50u
im2c avdd ib_m2c 50u
icp avdd ib_cp 50u
isf avdd ib_sf 50u
.ends bias_beh

* DAC
.subckt vref_dac_beh avdd avss code6 code5 code4 code3 code2 code1 code0 vr
.param half = 1.25
bvr vr avss v = 0.5 + 1.5 / 127 * (64 * (v(code6) > half) + 32 * (v(code5) > half)
+ + 16 * (v(code4) > half) + 8 * (v(code3) > half) + 4 * (v(code2) > half)
+ + 2 * (v(code1) > half) + (v(code0) > half))
.ends vref_dac_beh

* DETECTOR
* Tri-state detector from XSPICE flip-flops, with a 100 ps reset against the dead zone. wide is set by
* an error pulse over 50 ps and cleared 200 ps after the falling edge of the reference.
.subckt pfd_beh dvdd dvss ref fb up upb dn dnb wide force_up rst
bhigh high dvss v = v(dvdd)
ain [ref fb rst force_up high] [ref_d fb_d rst_d force_d one] adc_in
aup one ref_d NULL clear up_q NULL flop
adn one fb_d NULL clear dn_q NULL flop
aboth [up_q dn_q] both and_reset
aclear [both rst_d] clear or_fast
aupany [up_q force_d] up_any or_fast
aerror [up_q dn_q] error xor_fast
alate error error_late delay_50
awideset [error error_late] wide_set and_fast
afall ref_d fall_late delay_200
awideclr [~ref_d fall_late] wide_clear and_fast
awide one wide_set NULL wide_clear wide_q NULL flop
aout [up_any dn_q wide_q] [up dn wide] dac_out
bupb upb dvss v = v(dvdd) - v(up)
bdnb dnb dvss v = v(dvdd) - v(dn)
.model adc_in adc_bridge(in_low = 0.55 in_high = 0.65 rise_delay = 1p fall_delay = 1p)
.model flop d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model and_reset d_and(rise_delay = 100p fall_delay = 5p)
.model and_fast d_and(rise_delay = 1p fall_delay = 1p)
.model or_fast d_or(rise_delay = 1p fall_delay = 1p)
.model xor_fast d_xor(rise_delay = 1p fall_delay = 1p)
.model delay_50 d_buffer(rise_delay = 50p fall_delay = 1p)
.model delay_200 d_buffer(rise_delay = 200p fall_delay = 200p)
.model dac_out dac_bridge(out_low = 0 out_high = 1.2 t_rise = 20p t_fall = 20p)
.ends pfd_beh

* CHARGE PUMP
.subckt charge_pump_beh avdd avss up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0
+ boost5 boost4 boost3 boost2 boost1 boost0 ramp2 ramp1 ramp0 relock vctrl vc1 ib
.param half = 1.25
bnarrow avdd vctrl i = 2u * (64 * (v(icp6) > half) + 32 * (v(icp5) > half) + 16 * (v(icp4) > half)
+ + 8 * (v(icp3) > half) + 4 * (v(icp2) > half) + 2 * (v(icp1) > half) + (v(icp0) > half))
+ * (v(up) - v(dn)) / v(avdd) * 0.5 * (1 + tanh(20 * (v(vctrl) - 0.3))) * 0.5 * (1 + tanh(20 * (v(avdd) - 0.3 - v(vctrl))))
brelock avdd vc1 i = 64u * (32 * (v(boost5) > half) + 16 * (v(boost4) > half) + 8 * (v(boost3) > half)
+ + 4 * (v(boost2) > half) + 2 * (v(boost1) > half) + (v(boost0) > half))
+ * (8 - 4 * (v(ramp2) > half) - 2 * (v(ramp1) > half) - (v(ramp0) > half)) / 8
+ * (v(relock) > half) * (v(up) - v(dn)) / v(avdd) * 0.5 * (1 + tanh(20 * (v(vc1) - 0.3))) * 0.5 * (1 + tanh(20 * (v(avdd) - 0.3 - v(vc1))))
rib ib avss 10k
.ends charge_pump_beh

* LOOP FILTER
.subckt loop_filter_beh vctrl vc1 vr gear preset avdd avss
r1a vctrl tap 8.4k
r1b tap vc1 25.2k
c1 vc1 avss 3.0p
c2 vctrl avss 0.21p
sgear tap vc1 gear avss sw_on
spreset1 vc1 vr preset avss sw_on
spreset2 vctrl vr preset avss sw_on
.model sw_on sw(vt = 1.25 vh = 0.1 ron = 200 roff = 1e12)
.ends loop_filter_beh

* STATE FEEDBACK
* Its output current is the one that gives the starved delay k1 (V_C1 - V_R) + k2 (V_C2 - V_R) above nominal.
.subckt state_feedback_beh vc1 vctrl vr sample engage retake vr_sel k1_5 k1_4 k1_3 k1_2 k1_1 k1_0
+ k2_5 k2_4 k2_3 k2_2 k2_1 k2_0 istarve ib avdd dvdd avss
.param half = 1.25 charge = 50f nominal = 2.5n
ssample1 vc1 hold1 sample avss sw_sample
ssample2 vctrl hold2 sample avss sw_sample
chold1 hold1 avss 100f
chold2 hold2 avss 100f
.model sw_sample sw(vt = 1.25 vh = 0.1 ron = 1k roff = 1e13)
* held V_C1 at engage and at each retake
bgrab grab avss v = (v(retake) > half) || (v(engage) < half) ? v(avdd) : 0
sgrab hold1 vheld grab avss sw_sample
cheld vheld avss 100f
bvr vref avss v = v(vr_sel) > half ? v(vr) : v(vheld)
bk1 k1 avss v = 0.125n * ((v(k1_5) > half) * -32 + 16 * (v(k1_4) > half) + 8 * (v(k1_3) > half)
+ + 4 * (v(k1_2) > half) + 2 * (v(k1_1) > half) + (v(k1_0) > half)) * 1e9
bk2 k2 avss v = 0.0125n * ((v(k2_5) > half) * -32 + 16 * (v(k2_4) > half) + 8 * (v(k2_3) > half)
+ + 4 * (v(k2_2) > half) + 2 * (v(k2_1) > half) + (v(k2_0) > half)) * 1e9
bdelay delay avss v = (v(engage) > half) * (v(k1) * (v(hold1) - v(vref)) + v(k2) * (v(hold2) - v(vref)))
bout avdd istarve i = charge / max(1e-9, min(4e-9, nominal + 1e-9 * v(delay)))
.ends state_feedback_beh

* REFERENCE DELAY
* A ramp charged by istarve crosses half of 1.0 V on a 100 fF node (50 fC), as the starved stage does.
.subckt ref_delay_beh ref_in ref_out sample istarve osc_en osc_out dvdd dvss
vsense istarve sink 0
rsink sink dvss 1k
bramp_i dvss ramp i = v(ref_in) > 0.6 ? i(vsense) : -1e-3 * (v(ramp) > 0)
cramp ramp dvss 100f
dclamp dvss ramp dclamp
.model dclamp d(is = 1e-18)
bout ref_out dvss v = v(dvdd) * 0.5 * (1 + tanh(40 * (v(ramp) - 0.5)))
* sample: a one-shot 2.5 ns after the rising edge of ref_out, 1 ns wide
bhigh high dvss v = v(dvdd)
ain [ref_out high] [out_d one] adc_in
aarm one out_d NULL shot_late armed NULL flop
aout [armed] [armed_a] dac_out
bsample_i dvss ramp2 i = v(armed_a) > 0.6 ? 20u : -1e-3 * (v(ramp2) > 0)
cramp2 ramp2 dvss 100f
dclamp2 dvss ramp2 dclamp
bshot shot dvss v = v(dvdd) * 0.5 * (1 + tanh(40 * (v(ramp2) - 0.5)))
ashot [shot] [shot_d] adc_in
awidth shot_d shot_late width_1n
aoneshot [shot_d ~shot_late] pulse_d and_fast
aps [pulse_d] [sample] dac_out
.model adc_in adc_bridge(in_low = 0.55 in_high = 0.65 rise_delay = 1p fall_delay = 1p)
.model flop d_dff(clk_delay = 10p set_delay = 10p reset_delay = 10p rise_delay = 1p fall_delay = 1p)
.model width_1n d_buffer(rise_delay = 1n fall_delay = 1n)
.model and_fast d_and(rise_delay = 1p fall_delay = 1p)
.model dac_out dac_bridge(out_low = 0 out_high = 1.2 t_rise = 20p t_fall = 20p)
bosc osc_out dvss v = 0
.ends ref_delay_beh
