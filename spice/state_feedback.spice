.subckt state_feedback vc1 vctrl vr sample engage retake vr_sel k1_5 k1_4 k1_3 k1_2 k1_1 k1_0 k2_5 k2_4 k2_3 k2_2 k2_1 k2_0 istarve ib avdd dvdd avss

* BIAS
Xbd ib ib avss avss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u    ; terminates the 50 uA ib, about 0.9 V
Xbpn pbias ib avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; 10 uA into the pmos reference
Xbpd pbias pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; pmos unit, 10 uA
Xbvb vb pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xvbd vb vb avss avss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u    ; vb about 0.7 V, the rest level of both summer inputs
Xbcs vcas pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xvcd vcas vcas avss avss sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u    ; output cascode gate, kept apart from vb
Xccs vcas avss cap_cmim w=8.2u l=8.2u    ; 100 fF, absorbs the kicks from istarve

* CONTROL
* rtrack is high while engage is low and during retake. While it is high the summer inputs are
* reset and V_R follows its source, so V_R is the value at the falling edge of rtrack.
Xretakeb_p retakeb retake avdd avdd sg13_hv_pmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xretakeb_n retakeb retake avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrtrack_pa rtrack engage avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtrack_pb rtrack retakeb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtrack_na rtrack engage rtrack_stack avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtrack_nb rtrack_stack retakeb avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtrackb_p rtrackb rtrack avdd avdd sg13_hv_pmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrtrackb_n rtrackb rtrack avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The input plates a1 and a2 change over about 0.5 ns after the b and z plates are released, so
* their switching kick returns once they settle and leaves no charge on the floating plates.
Xrtrack_bar_delayed_p rtrack_bar_delayed rtrack avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrtrack_bar_delayed_n rtrack_bar_delayed rtrack avss avss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xrtrack_delayed_p rtrack_delayed rtrack_bar_delayed avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrtrack_delayed_n rtrack_delayed rtrack_bar_delayed avss avss sg13_hv_nmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xvr_selb_p vr_selb vr_sel avdd avdd sg13_hv_pmos w=1.0u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvr_selb_n vr_selb vr_sel avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SAMPLE LEVEL SHIFT
Xsampleb_p sampleb sample dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsampleb_n sampleb sample avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsample_level_bar_down sample_level_bar sample avss avss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; wide, the gate sees only dvdd, and sample_level falling is the hold edge
Xsample_level_down sample_level sampleb avss avss sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xsample_level_bar_up sample_level_bar sample_level avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xsample_level_up sample_level sample_level_bar avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* sample_level falls on the hold edge and drives only a small inverter, so the weak pull-up of the
* level shifter starts the track early. The hold samples in every cycle, engaged or not, so that
* its pedestal does not change when engage falls at the end of the handover.
Xtrack_drive_p track_drive sample_level avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtrack_drive_n track_drive sample_level avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xtrack_p track track_drive avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtrack_n track track_drive avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xtrackb_p trackb track avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xtrackb_n trackb track avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* V_R SOURCE
Xvsrc_vr_n vsrc vr_sel vr avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvsrc_vr_p vsrc vr_selb vr avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xvsrc_vc1_n vsrc vr_selb vc1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xvsrc_vc1_p vsrc vr_sel vc1 avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* INPUT COUPLING
* The coupling MIMs hold V_R as charge on the floating b nodes, so b = vb + alpha (V - V_R)
* follows the input with no switch on vctrl at the sample instant.
Xa1in a1 rtrack_bar_delayed vc1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xa1ip a1 rtrack_delayed vc1 avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xa1rn a1 rtrack_delayed vsrc avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xa1rp a1 rtrack_bar_delayed vsrc avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcr1 a1 b1 cap_cmim w=8.2u l=8.2u    ; 100 fF
Xcb1 b1 avss cap_cmim w=2.8u l=2.8u    ; 12 fF, alpha about 0.8
Xrs1 b1 rtrack vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest, its reset charge sets the offset
Xa2in a2 rtrack_bar_delayed vctrl avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; smallest, it loads vctrl
Xa2ip a2 rtrack_delayed vctrl avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xa2rn a2 rtrack_delayed vsrc avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xa2rp a2 rtrack_bar_delayed vsrc avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xcr2 a2 b2 cap_cmim w=4.5u l=4.5u    ; 30 fF, about 8 fF in series on vctrl
Xrs2 b2 rtrack vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* REFERENCE PLATES
* The other gate of each pair sits on a copy of its b node, reset by a copy of its switch, so the
* reset charge and the leakage of the floating plates are common to both sides of the pair.
* The copy's coupling MIM ends on az, which has copies of the four switches of its a plate, all
* tied to vb. When rtrack falls, the a plate is held only through its switches, and a copy plate
* on avss would take up a different share of the reset charge (2.5 mV on z2 at ff_cold).
Xcz1 z1 az1 cap_cmim w=8.2u l=8.2u    ; copy of cr1
Xaz1in az1 rtrack_bar_delayed vb avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; copies of the a1 switches
Xaz1ip az1 rtrack_delayed vb avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xaz1rn az1 rtrack_delayed vb avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xaz1rp az1 rtrack_bar_delayed vb avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcbz1 z1 avss cap_cmim w=2.8u l=2.8u    ; copy of cb1
Xrz1 z1 rtrack vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xcz2 z2 az2 cap_cmim w=4.5u l=4.5u    ; copy of cr2
Xaz2in az2 rtrack_bar_delayed vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u    ; copies of the a2 switches
Xaz2ip az2 rtrack_delayed vb avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xaz2rn az2 rtrack_delayed vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Xaz2rp az2 rtrack_bar_delayed vb avdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
Xrz2 z2 rtrack vb avss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* GM CELL 1
Xt1a s1a pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6    ; 60 uA tails, so the pair stays linear over the input range
Xt1b s1b pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u m=6
Xrd1 s1a s1b avss rppd w=1u l=12u b=0    ; 3.2k degeneration
Xp1a d1a z1 s1a s1a sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; own well
Xp1b d1b b1 s1b s1b sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u
Xd1a d1a d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32    ; 32 units of 1.9 uA
Xd1b d1b d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32

* GM CELL 2
Xt2a s2a pbias avdd avdd sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u    ; 6 uA tails
Xt2b s2b pbias avdd avdd sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u
Xrd2 s2a s2b avss rppd w=0.5u l=100u b=0    ; 52k degeneration
Xp2a d2a z2 s2a s2a sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xp2b d2b b2 s2b s2b sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xd2a d2a d2a avss avss sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=23    ; 23 double units, so the LSB is 1/46
Xd2b d2b d2b avss avss sg13_hv_nmos w=0.6u l=0.5u as=0.204p ad=0.204p ps=1.88u pd=1.88u m=23

* CODE 1 BRANCHES
* Bits 0 to 4 draw the a side from sum and the b side from sumr. The sign bit is crossed.
Xm1a0 br1a0 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
Xm1b0 br1b0 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=1
Xs1a0 sum k1_0 br1a0 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b0 sumr k1_0 br1b0 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1a1 br1a1 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
Xm1b1 br1b1 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=2
Xs1a1 sum k1_1 br1a1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b1 sumr k1_1 br1b1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1a2 br1a2 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
Xm1b2 br1b2 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=4
Xs1a2 sum k1_2 br1a2 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b2 sumr k1_2 br1b2 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1a3 br1a3 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
Xm1b3 br1b3 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=8
Xs1a3 sum k1_3 br1a3 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b3 sumr k1_3 br1b3 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1a4 br1a4 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
Xm1b4 br1b4 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=16
Xs1a4 sum k1_4 br1a4 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b4 sumr k1_4 br1b4 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm1a5 br1a5 d1a avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
Xm1b5 br1b5 d1b avss avss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u m=32
Xs1a5 sumr k1_5 br1a5 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs1b5 sum k1_5 br1b5 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* CODE 2 BRANCHES
Xm2a0 br2a0 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
Xm2b0 br2b0 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=1
Xs2a0 sum k2_0 br2a0 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b0 sumr k2_0 br2b0 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a1 br2a1 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
Xm2b1 br2b1 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=2
Xs2a1 sum k2_1 br2a1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b1 sumr k2_1 br2b1 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a2 br2a2 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
Xm2b2 br2b2 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=4
Xs2a2 sum k2_2 br2a2 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b2 sumr k2_2 br2b2 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a3 br2a3 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
Xm2b3 br2b3 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=8
Xs2a3 sum k2_3 br2a3 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b3 sumr k2_3 br2b3 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a4 br2a4 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
Xm2b4 br2b4 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=16
Xs2a4 sum k2_4 br2a4 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b4 sumr k2_4 br2b4 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xm2a5 br2a5 d2a avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
Xm2b5 br2b5 d2b avss avss sg13_hv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u m=32
Xs2a5 sumr k2_5 br2a5 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xs2b5 sum k2_5 br2b5 avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SUMMING NODE
Xmrd sumr sumr avdd avdd sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u    ; returns the b sides into sum, wide so sumr sits near sum
Xmro sum sumr avdd avdd sg13_hv_pmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=19.4u pd=19.4u
Xmfx sum ib avss avss sg13_hv_nmos w=6.4u l=2u as=2.18p ad=2.18p ps=13.5u pd=13.5u    ; 32 uA, sets I0 with the output ratio
Xmdd sum sum avdd avdd sg13_hv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; short, so sum settles within the track window

* SUMMER COPY AND LIMIT
* The copy's diode sits on a current source, and the held device on a half-size copy of it (mol).
* Below the limit both are a small degeneration. Above it mol saturates and the held current stops,
* which sets the longest delay. Only the copy side has the overflow diode. It pins sn above the
* limit, so that the excess cannot charge sn over several cycles.
Xmc sn sum avdd avdd sg13_hv_pmos w=5.6u l=0.5u ng=2 as=0.95p ad=0.95p ps=7.68u pd=7.68u    ; sets the share of I0 in the held current, and the delay at zero input
Xsn sn sn snl avss sg13_hv_nmos w=4u l=0.5u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u    ; twice mo, so sn is stiff enough to settle the hold in the track window
Xsl snl vlim avss avss sg13_hv_nmos w=42u l=1u ng=4 as=7.14p ad=7.14p ps=49.6u pd=49.6u    ; a little over twice mol, so mol sets the limit
Xovf snl snl avss avss sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; thin oxide, snl stays under 0.5 V, takes the excess above the limit so sn stops at once
Xlp vlim pbias avdd avdd sg13_hv_pmos w=9u l=2u as=3.06p ad=3.06p ps=18.7u pd=18.7u    ; 22.5 uA, the limit
Xld vlim vlim avss avss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=24.7u pd=24.7u    ; replica of mol
Xcnp vcn pbias avdd avdd sg13_hv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 10 uA into two diodes, vcn about 1.8 V
Xcn1 vcn vcn cn1 avss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xcn2 cn1 cn1 avss avss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT HOLD
* The summer current is held from the falling edge of track to the next rising one, so the summer
* runs continuously and the switch kicks only sn. The hold node must settle within the 2 ns track
* window, or the held value carries part of the previous cycle. The held device is an nmos, so a
* hold node without charge at an operating point leaves the reciprocal cell off.
Xhsn sn track hold avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xhsp sn trackb hold avdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; passes hold above 1.2 V, where the nmos is weak
Xhdn hold trackb hold avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; half-size dummies
Xhdp hold track hold avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xch hold avss cap_cmim w=3.2u l=3.2u    ; 16 fF, with the gate of mo
Xmo mo_drain hold mol avss sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; half of sn
Xmo_cascode x1 vcn mo_drain avss sg13_hv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; cascode, holds mo's drain near sn so the copy stays exact up to the limit
Xmol mol vlim avss avss sg13_hv_nmos w=20u l=1u ng=2 as=3.4p ad=3.4p ps=24.7u pd=24.7u    ; half of sl

* RECIPROCAL
* ref_delay goes as 1/istarve, so istarve is made the reciprocal of the held current,
* I(q3) = I_T I_fix / (I_fix + I_held). The delay is then linear in the summer input, and it is
* bounded where the held current is zero (short) and at the summer limit (long).
* Small emitter resistors stretch the long end a little, which cancels the compression of the gm
* pair and of ref_delay's own curve there.
Xd1 avdd avdd e1 avss npn13G2 Nx=1
Xd2 avdd avdd e2 avss npn13G2 Nx=1
Xre1 e1 x1 avss rppd w=2u l=1u b=0    ; 130 Ohm
Xre2 e2 x2 avss rppd w=2u l=1u b=0
Xfix x2 ib avss avss sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; I_fix, 10 uA
Xq3 po x1 ge avss npn13G2 Nx=1
Xkeep x1 ib avss avss sg13_hv_nmos w=0.4u l=4u as=0.14p ad=0.14p ps=1.5u pd=1.5u    ; about 1 uA, keeps d1 on at zero held current
Xq4 avdd x2 ge avss npn13G2 Nx=1
Xtail ge ib avss avss sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.7u pd=20.7u    ; I_T, 50 uA

* OUTPUT
Xpo po po avdd avdd sg13_hv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=38.7u pd=38.7u    ; wide, so q3's collector stays near its base
Xpout om po avdd avdd sg13_hv_pmos w=32u l=1u ng=4 as=5.44p ad=5.44p ps=38.7u pd=38.7u
Xout_cascode istarve vcas om avdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u    ; cascode, keeps the ref_delay switching off po

* WIRE ESTIMATES
Cw_b1 b1 avss 2f
Cw_b2 b2 avss 2f
Cw_z1 z1 avss 2f
Cw_z2 z2 avss 2f
Cw_a1 a1 avss 1f
Cw_az1 az1 avss 1f
Cw_a2 a2 avss 1f
Cw_az2 az2 avss 1f
Cw_sum sum avss 5f
Cw_sumr sumr avss 5f
Cw_snl snl avss 1f
Cw_vlim vlim avss 2f
Cw_mol mol avss 1f
Cw_mo_drain mo_drain avss 1f
Cw_sn sn avss 2f
Cw_hold hold avss 2f
Cw_d1a d1a avss 3f
Cw_d1b d1b avss 3f
Cw_d2a d2a avss 3f
Cw_d2b d2b avss 3f
Cw_x1 x1 avss 2f
Cw_x2 x2 avss 2f
Cw_ge ge avss 2f
Cw_po po avss 2f
Cw_om om avss 2f
Cw_istarve istarve avss 5f

.ends state_feedback
