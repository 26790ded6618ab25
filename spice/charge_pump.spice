.subckt charge_pump avdd avss up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 boost5 boost4 boost3 boost2 boost1 boost0 ramp2 ramp1 ramp0 relock vctrl vc1 ib

* REFERENCE BRANCHES
Xref ib ib avss avss sg13_hv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=32.4u pd=32.4u   ; 25 units of the 2 uA cell
Xmirp pb ib avss avss sg13_hv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=32.4u pd=32.4u   ; 50 uA into the pmos reference
Xrefp pb pb avdd avdd sg13_hv_pmos w=50u l=2u ng=5 as=12p ad=12p ps=62.4u pd=62.4u   ; 25 units of the 2 uA source cell

* NARROW CODE DECODE
Xicpinv0_p icpb0 icp0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u   ; static, minimum size
Xicpinv0_n icpb0 icp0 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv1_p icpb1 icp1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv1_n icpb1 icp1 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv2_p icpb2 icp2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv2_n icpb2 icp2 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv3_p icpb3 icp3 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv3_n icpb3 icp3 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv4_p icpb4 icp4 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv4_n icpb4 icp4 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv5_p icpb5 icp5 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv5_n icpb5 icp5 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xicpinv6_p icpb6 icp6 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xicpinv6_n icpb6 icp6 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* NARROW SINKS AND SOURCES
* Each bit switches its mirror gate, so the steering pair and its output load stay the same for every code.
Xgn0_on gn0 icp0 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u   ; gate switch, carries no dc current
Xgn0_off gn0 icpb0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink0 sn gn0 avss avss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; 2 uA, long for output resistance
Xgp0_on gp0 icpb0 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp0_off gp0 icp0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc0 sp gp0 avdd avdd sg13_hv_pmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; low overdrive for the 0.375 V headroom at 2.0 V
Xgn1_on gn1 icp1 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn1_off gn1 icpb1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink1 sn gn1 avss avss sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; 4 uA
Xgp1_on gp1 icpb1 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp1_off gp1 icp1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc1 sp gp1 avdd avdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xgn2_on gn2 icp2 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn2_off gn2 icpb2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink2 sn gn2 avss avss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 8 uA
Xgp2_on gp2 icpb2 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp2_off gp2 icp2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc2 sp gp2 avdd avdd sg13_hv_pmos w=8u l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xgn3_on gn3 icp3 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn3_off gn3 icpb3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink3 sn gn3 avss avss sg13_hv_nmos w=8u l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u   ; 16 uA
Xgp3_on gp3 icpb3 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp3_off gp3 icp3 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc3 sp gp3 avdd avdd sg13_hv_pmos w=16u l=2u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xgn4_on gn4 icp4 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn4_off gn4 icpb4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink4 sn gn4 avss avss sg13_hv_nmos w=16u l=2u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u   ; 32 uA
Xgp4_on gp4 icpb4 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp4_off gp4 icp4 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc4 sp gp4 avdd avdd sg13_hv_pmos w=32u l=2u ng=4 as=9.6p ad=6.4p ps=50.4u pd=33.6u
Xgn5_on gn5 icp5 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn5_off gn5 icpb5 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink5 sn gn5 avss avss sg13_hv_nmos w=32u l=2u ng=4 as=9.6p ad=6.4p ps=50.4u pd=33.6u   ; 64 uA
Xgp5_on gp5 icpb5 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp5_off gp5 icp5 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc5 sp gp5 avdd avdd sg13_hv_pmos w=64u l=2u ng=7 as=14.629p ad=14.629p ps=76.343u pd=76.343u
Xgn6_on gn6 icp6 ib avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgn6_off gn6 icpb6 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsink6 sn gn6 avss avss sg13_hv_nmos w=64u l=2u ng=7 as=14.629p ad=14.629p ps=76.343u pd=76.343u   ; 128 uA
Xgp6_on gp6 icpb6 pb avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgp6_off gp6 icp6 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrc6 sp gp6 avdd avdd sg13_hv_pmos w=128u l=2u ng=13 as=27.569p ad=27.569p ps=143.446u pd=143.446u

* INPUT BUFFERS
* Each of up, upb, dn and dnb sees one small inverter, so the two level shifters carry equal loads.
* The vctrl switches follow upb and dnb, the latch nodes of the level shifters, and the dump switches
* up and dn. The stages are sized so that g_up and g_dn cross together, and so that each dump switch
* moves with its vctrl switch on both edges, as a steering pair. The dn side needs one more inverter
* for its polarity.
Xbu1_p upb_1 upb avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=3.2u pd=3.2u   ; about 6 fF on the level shifter
Xbu1_n upb_1 upb avss avss sg13_hv_nmos w=0.8u l=0.45u as=0.32p ad=0.32p ps=1.6u pd=1.6u
Xbu2_p g_up upb_1 avdd avdd sg13_hv_pmos w=10.5u l=0.45u as=4.2p ad=4.2p ps=11.3u pd=11.3u
Xbu2_n g_up upb_1 avss avss sg13_hv_nmos w=2.64u l=0.45u as=1.06p ad=1.06p ps=3.44u pd=3.44u
Xbud1_p up_1 up avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=3.2u pd=3.2u
Xbud1_n up_1 up avss avss sg13_hv_nmos w=0.8u l=0.45u as=0.32p ad=0.32p ps=1.6u pd=1.6u
Xbud2_p g_upd up_1 avdd avdd sg13_hv_pmos w=15.62u l=0.45u as=6.25p ad=6.25p ps=16.4u pd=16.4u
Xbud2_n g_upd up_1 avss avss sg13_hv_nmos w=3.2u l=0.45u as=1.28p ad=1.28p ps=4u pd=4u
Xbd1_p dnb_1 dnb avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=3.2u pd=3.2u
Xbd1_n dnb_1 dnb avss avss sg13_hv_nmos w=0.8u l=0.45u as=0.32p ad=0.32p ps=1.6u pd=1.6u
Xbd2_p dnb_2 dnb_1 avdd avdd sg13_hv_pmos w=7.5u l=0.45u as=3p ad=3p ps=8.3u pd=8.3u
Xbd2_n dnb_2 dnb_1 avss avss sg13_hv_nmos w=1.7u l=0.45u as=0.68p ad=0.68p ps=2.5u pd=2.5u
Xbd3_p g_dn dnb_2 avdd avdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xbd3_n g_dn dnb_2 avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xbdd1_p dn_1 dn avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=3.2u pd=3.2u
Xbdd1_n dn_1 dn avss avss sg13_hv_nmos w=0.8u l=0.45u as=0.32p ad=0.32p ps=1.6u pd=1.6u
Xbdd2_p dn_2 dn_1 avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=6.8u pd=6.8u
Xbdd2_n dn_2 dn_1 avss avss sg13_hv_nmos w=1.7u l=0.45u as=0.68p ad=0.68p ps=2.5u pd=2.5u
Xbdd3_p g_dnd dn_2 avdd avdd sg13_hv_pmos w=7.68u l=0.45u as=3.07p ad=3.07p ps=8.48u pd=8.48u
Xbdd3_n g_dnd dn_2 avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u

* NARROW STEERING
* Off-state current goes to the dump node, which an amplifier holds at vctrl, so the source
* and sink nodes sit at the output voltage when they switch over and share no charge.
Xsw_up vctrl g_up sp avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u   ; body effect leaves little overdrive near 2.0 V
Xsw_upd dump g_upd sp avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xsw_dn vctrl g_dn sn avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u   ; no wider, to keep the vctrl load under 30 fF
Xsw_dnd dump g_dnd sn avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u

Xdm_up avss g_up avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u   ; gate load dummies
Xdm_upd avss g_upd avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u
Xdm_dn avdd g_dn avdd avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xdm_dnd avdd g_dnd avdd avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u

* DUMP BUFFER
* Complementary input pairs with their outputs tied cover 0.5 to 2.0 V. Whichever pair runs out of
* headroom only loses its share of the transconductance. The mirror loads are 2 um long, which
* keeps both sides of each mirror equal at any dump voltage.
Xbn_tail tn ib avss avss sg13_hv_nmos w=36u l=2u ng=4 as=10.8p ad=7.2p ps=45.6u pd=28.8u   ; 72 uA
Xbn_in dn1 vctrl tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; small, its gate loads vctrl
Xbn_fb dump dump tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xbn_ld1 dn1 dn1 avdd avdd sg13_hv_pmos w=72u l=2u ng=6 as=19.2p ad=14.4p ps=97.6u pd=72.8u   ; mirror load
Xbn_ld2 dump dn1 avdd avdd sg13_hv_pmos w=72u l=2u ng=6 as=19.2p ad=14.4p ps=97.6u pd=72.8u
Xbp_tail tp pb avdd avdd sg13_hv_pmos w=72u l=2u ng=8 as=19.8p ad=14.4p ps=97.8u pd=57.6u   ; 72 uA
Xbp_in dp1 vctrl tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; small, its gate loads vctrl
Xbp_fb dump dump tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xbp_ld1 dp1 dp1 avss avss sg13_hv_nmos w=24u l=2u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u   ; mirror load
Xbp_ld2 dump dp1 avss avss sg13_hv_nmos w=24u l=2u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u
Xcdump dump avss cap_cmim w=26u l=26u   ; 1 pF holds the dump node through a pump pulse

* RELOCK ENABLE AND DAC
* The boost bits switch the drains of small mirrors of ib, 8 uA per LSB, and relock gates their
* common gate line. The DAC current is an eighth of the pump current.
Xgd_on gd relock ib avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xgd_off gd relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdac0 dd0 gd avss avss sg13_hv_nmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 8 uA
Xdac1 dd1 gd avss avss sg13_hv_nmos w=8u l=2u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xdac2 dd2 gd avss avss sg13_hv_nmos w=16u l=2u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xdac3 dd3 gd avss avss sg13_hv_nmos w=32u l=2u ng=2 as=12.8p ad=6.4p ps=65.6u pd=32.8u
Xdac4 dd4 gd avss avss sg13_hv_nmos w=64u l=2u ng=4 as=19.2p ad=12.8p ps=98.4u pd=65.6u
Xdac5 dd5 gd avss avss sg13_hv_nmos w=128u l=2u ng=8 as=32p ad=25.6p ps=164u pd=131.2u   ; 256 uA
Xdsw0 nd boost0 dd0 avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdsw1 nd boost1 dd1 avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdsw2 nd boost2 dd2 avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xdsw3 nd boost3 dd3 avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xdsw4 nd boost4 dd4 avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xdsw5 nd boost5 dd5 avss sg13_hv_nmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u

* RAMP SPLITTER
* Eight equal common-gate units share the DAC current. The ramp bits steer one, two and four of
* them into avdd, so the source diode takes (8 - r)/8 of it and no output device switches.
Xramp0_p ramp0b ramp0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xramp0_n ramp0b ramp0 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xramp1_p ramp1b ramp1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xramp1_n ramp1b ramp1 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xramp2_p ramp2b ramp2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xramp2_n ramp2b ramp2 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xseg_f gp gp nd avss sg13_hv_nmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u   ; one unit, always to the diode
Xseg_0 sg0 gp nd avss sg13_hv_nmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xseg_1 sg1 gp nd avss sg13_hv_nmos w=16u l=1u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xseg_2 sg2 gp nd avss sg13_hv_nmos w=32u l=1u ng=4 as=9.6p ad=6.4p ps=50.4u pd=33.6u
Xsg0_on gp ramp0b sg0 avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xsg0_off avdd ramp0 sg0 avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xsg1_on gp ramp1b sg1 avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xsg1_off avdd ramp1 sg1 avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xsg2_on gp ramp2b sg2 avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xsg2_off avdd ramp2 sg2 avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u

* RELOCK SOURCE
* The diode and the replica that feeds the sink diode are eighths of the source. An amplifier holds
* both their drains at the source's own drain voltage, so the ratio holds at any vc1 and any current.
Xmpd yd gp avdd avdd sg13_hv_pmos w=320u l=0.5u ng=32 as=68p ad=64p ps=353.6u pd=332.8u
Xmpd_sw yd2 avss yd avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=8p ad=4p ps=41.6u pd=20.8u   ; an eighth of the vc1 switch
Xmpc gp vs yd2 yd2 sg13_hv_pmos w=480u l=0.45u ng=48 as=100p ad=96p ps=541.6u pd=499.2u   ; as the replica follower, so both drains sit at one level
Xmps spr gp avdd avdd sg13_hv_pmos w=2560u l=0.5u ng=256 as=516p ad=512p ps=2683u pd=2662u   ; 4 mA at code 63
Xmpr yr gp avdd avdd sg13_hv_pmos w=320u l=0.5u ng=32 as=68p ad=64p ps=353.6u pd=332.8u
Xmpr_sw yr2 avss yr avdd sg13_hv_pmos w=20u l=0.45u ng=2 as=8p ad=4p ps=41.6u pd=20.8u
Xmpc1 gn vs yr2 yr2 sg13_hv_pmos w=480u l=0.45u ng=48 as=100p ad=96p ps=541.6u pd=499.2u

* RELOCK SINK
Xmncd gn vcn gnb avss sg13_hv_nmos w=160u l=1u ng=16 as=36p ad=32p ps=187.2u pd=166.4u
Xmnd gnb gn avss avss sg13_hv_nmos w=160u l=0.5u ng=16 as=36p ad=32p ps=187.2u pd=166.4u
Xmns snb gn avss avss sg13_hv_nmos w=1280u l=0.5u ng=128 as=260p ad=256p ps=1352u pd=1331u
Xmnsc snr vcn snb avss sg13_hv_nmos w=1280u l=1u ng=128 as=260p ad=256p ps=1352u pd=1331u   ; cascode, holds the sink at low vc1
Xvcn_p vcn pb avdd avdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 8 uA, independent of the pump current
Xvcn_n vcn vcn avss avss sg13_hv_nmos w=1u l=2u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* DRAIN AMPLIFIER
* Two nmos followers shift yr2 and vc1 down into the range of a pmos pair, whose output can then
* take vs to ground. Below about 0.9 V the replica's drain stays above vc1, vs sits at ground and
* the source is far from its knee.
Xsh_r ar yr2 avdd avss sg13_hv_nmos w=8u l=0.5u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xsh_c ac vc1 avdd avss sg13_hv_nmos w=8u l=0.5u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xshb_r ar gn avss avss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=10.8u pd=10.8u   ; 15 uA at code 31
Xshb_c ac gn avss avss sg13_hv_nmos w=5u l=0.5u as=2p ad=2p ps=10.8u pd=10.8u
Xota_t ot gp avdd avdd sg13_hv_pmos w=20u l=0.5u ng=2 as=8p ad=4p ps=41.6u pd=20.8u   ; 16 uA at code 31
Xota_1 o1 ac ot avdd sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xota_2 vs ar ot avdd sg13_hv_pmos w=8u l=1u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xota_l1 o1 o1 avss avss sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xota_l2 vs o1 avss avss sg13_hv_nmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xota_off vs relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; holds vs while relock is low
* While relock is low the gate lines are held at the rails. Left on leakage alone, the operating
* point fails at -40 C.
Xgp_off gp relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
* While relock is low spr is tied to ground and snr to avdd, with all four switches off. The source
* is off but 2560 um wide, and its leakage (up to 130 nA at 125 C) would otherwise reach vc1.
Xspr_off spr relockb avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xsnr_off snr relock avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u   ; the sink's leakage likewise comes from avdd
Xgn_off gn relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* RELOCK GATING
* The relock pump conducts only while exactly one of UP and DN is asserted, so a cycle without error
* switches nothing on vc1. P (p_up, high for UP) and Q (q_dn, low for DN) follow copies of the
* narrow switch drivers. A short window does not survive a chain of hv gates, so each window is
* formed only in the gate that drives its switch. A late copy of the other side holds each window
* shut through the reset.
Xrelockb_p relockb relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xrelockb_n relockb relock avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xup_gate_copy_p up_gate_copy upb_1 avdd avdd sg13_hv_pmos w=10.5u l=0.45u as=4.2p ad=4.2p ps=11.3u pd=11.3u   ; copy of the g_up driver
Xup_gate_copy_n up_gate_copy upb_1 avss avss sg13_hv_nmos w=2.64u l=0.45u as=1.06p ad=1.06p ps=3.44u pd=3.44u
Xdn_gate_copy_p dn_gate_copy dnb_2 avdd avdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u   ; copy of the g_dn driver
Xdn_gate_copy_n dn_gate_copy dnb_2 avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xup_asserted_pa up_asserted up_gate_copy avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=6.8u pd=6.8u
Xup_asserted_pb up_asserted relock avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; the chains rest while relock is low
Xup_asserted_na up_asserted up_gate_copy up_asserted_stack avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=4.8u pd=4.8u
Xup_asserted_nb up_asserted_stack relock avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=4.8u pd=4.8u
Xup_asserted_bar_p up_asserted_bar up_asserted avdd avdd sg13_hv_pmos w=15u l=0.45u as=6p ad=6p ps=15.8u pd=15.8u
Xup_asserted_bar_n up_asserted_bar up_asserted avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xp_up_p p_up up_asserted_bar avdd avdd sg13_hv_pmos w=36u l=0.45u as=14.4p ad=14.4p ps=36.8u pd=36.8u   ; P
Xp_up_n p_up up_asserted_bar avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xdn_idle_pa dn_idle_stack relockb avdd avdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xdn_idle_pb dn_idle dn_gate_copy dn_idle_stack avdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xdn_idle_na dn_idle dn_gate_copy avss avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=2.8u pd=2.8u
Xdn_idle_nb dn_idle relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdn_idle_bar_p dn_idle_bar dn_idle avdd avdd sg13_hv_pmos w=15u l=0.45u as=6p ad=6p ps=15.8u pd=15.8u
Xdn_idle_bar_n dn_idle_bar dn_idle avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xq_dn_p q_dn dn_idle_bar avdd avdd sg13_hv_pmos w=36u l=0.45u as=14.4p ad=14.4p ps=36.8u pd=36.8u   ; Q
Xq_dn_n q_dn dn_idle_bar avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xup_idle_early_p up_idle_early up_asserted avdd avdd sg13_hv_pmos w=15u l=0.45u as=6p ad=6p ps=15.8u pd=15.8u   ; DN gate inputs, one stage ahead of P and Q
Xup_idle_early_n up_idle_early up_asserted avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xdn_asserted_early_p dn_asserted_early dn_idle avdd avdd sg13_hv_pmos w=15u l=0.45u as=6p ad=6p ps=15.8u pd=15.8u
Xdn_asserted_early_n dn_asserted_early dn_idle avss avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=5.8u pd=5.8u
Xp_up_bar_p p_up_bar p_up avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=24.8u pd=24.8u
Xp_up_bar_n p_up_bar p_up avss avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xq_dn_bar_p q_dn_bar q_dn avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=24.8u pd=24.8u
Xq_dn_bar_n q_dn_bar q_dn avss avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xp_up_delayed_p p_up_delayed p_up_bar avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=6.8u pd=6.8u
Xp_up_delayed_n p_up_delayed p_up_bar avss avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=2.8u pd=2.8u
Xdn_idle_late_pa dn_idle_late_stack relockb avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xdn_idle_late_pb dn_idle_late q_dn_bar dn_idle_late_stack avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u   ; high while DN idle and relock high, late at the reset
Xdn_idle_late_na dn_idle_late q_dn_bar avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=2.3u pd=2.3u
Xdn_idle_late_nb dn_idle_late relockb avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=2.3u pd=2.3u
Xup_idle_late_pa up_idle_late_stack relockb avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xup_idle_late_pb up_idle_late p_up_delayed up_idle_late_stack avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u   ; high while UP idle and relock high, late at the reset
Xup_idle_late_na up_idle_late p_up_delayed avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=2.3u pd=2.3u
Xup_idle_late_nb up_idle_late relockb avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=2.3u pd=2.3u

* RELOCK SWITCH DRIVERS
* relock_up_gate is low while P and Q are high (UP alone), and relock_dn_gate is high while both
* are low (DN alone).
* Each dump switch follows its vc1 switch through an inverter skewed towards the edge that ends a
* window, so that the dump takes the current back as the vc1 switch opens. A gap between the two
* puts up to 330 fC extra into vc1.
Xrelock_up_gate_na relock_up_gate p_up relock_up_stack1 avss sg13_hv_nmos w=60u l=0.45u as=24p ad=24p ps=60.8u pd=60.8u   ; drives the 160 um vc1 switch
Xrelock_up_gate_nb relock_up_stack1 q_dn relock_up_stack2 avss sg13_hv_nmos w=60u l=0.45u as=24p ad=24p ps=60.8u pd=60.8u
Xrelock_up_gate_nc relock_up_stack2 dn_idle_late avss avss sg13_hv_nmos w=60u l=0.45u as=24p ad=24p ps=60.8u pd=60.8u
Xrelock_up_gate_pa relock_up_gate p_up avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=24.8u pd=24.8u   ; holds the gate up through the P and Q skew at zero error
Xrelock_up_gate_pb relock_up_gate q_dn avdd avdd sg13_hv_pmos w=30u l=0.45u as=12p ad=12p ps=30.8u pd=30.8u
Xrelock_up_gate_pc relock_up_gate dn_idle_late avdd avdd sg13_hv_pmos w=12u l=0.45u as=4.8p ad=4.8p ps=12.8u pd=12.8u
Xrelock_up_dump_gate_p relock_up_dump_gate relock_up_gate avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=24.8u pd=24.8u
Xrelock_up_dump_gate_p_relock relock_up_dump_gate relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; dump switch off while relock is low
Xrelock_up_dump_gate_n relock_up_dump_gate relock_up_gate relock_up_dump_stack avss sg13_hv_nmos w=48u l=0.45u as=19.2p ad=19.2p ps=48.8u pd=48.8u
Xrelock_up_dump_gate_n_relock relock_up_dump_stack relock avss avss sg13_hv_nmos w=96u l=0.45u as=38.4p ad=38.4p ps=96.8u pd=96.8u   ; wide, so the dump still closes fast
Xrelock_dn_gate_bar_na relock_dn_gate_bar dn_asserted_early relock_dn_stack1 avss sg13_hv_nmos w=40u l=0.45u as=16p ad=16p ps=40.8u pd=40.8u   ; low while DN alone
Xrelock_dn_gate_bar_nb relock_dn_stack1 up_idle_early relock_dn_stack2 avss sg13_hv_nmos w=40u l=0.45u as=16p ad=16p ps=40.8u pd=40.8u
Xrelock_dn_gate_bar_nc relock_dn_stack2 up_idle_late avss avss sg13_hv_nmos w=40u l=0.45u as=16p ad=16p ps=40.8u pd=40.8u
Xrelock_dn_gate_bar_pa relock_dn_gate_bar dn_asserted_early avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=4.8u pd=4.8u
Xrelock_dn_gate_bar_pb relock_dn_gate_bar up_idle_early avdd avdd sg13_hv_pmos w=20u l=0.45u as=8p ad=8p ps=20.8u pd=20.8u
Xrelock_dn_gate_bar_pc relock_dn_gate_bar up_idle_late avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xrelock_dn_gate_p relock_dn_gate relock_dn_gate_bar avdd avdd sg13_hv_pmos w=60u l=0.45u as=24p ad=24p ps=60.8u pd=60.8u   ; drives the 60 um vc1 switch
Xrelock_dn_gate_n relock_dn_gate relock_dn_gate_bar avss avss sg13_hv_nmos w=20u l=0.45u as=8p ad=8p ps=20.8u pd=20.8u
Xrelock_dn_dump_gate_p relock_dn_dump_gate relock_dn_gate relock_dn_dump_stack avdd sg13_hv_pmos w=96u l=0.45u as=38.4p ad=38.4p ps=96.8u pd=96.8u
Xrelock_dn_dump_gate_p_relock relock_dn_dump_stack relockb avdd avdd sg13_hv_pmos w=192u l=0.45u ng=2 as=57.6p ad=38.4p ps=194.4u pd=96.8u   ; wide, so the dump still closes fast
Xrelock_dn_dump_gate_n relock_dn_dump_gate relock_dn_gate avss avss sg13_hv_nmos w=8u l=0.45u as=3.2p ad=3.2p ps=8.8u pd=8.8u
Xrelock_dn_dump_gate_n_relock relock_dn_dump_gate relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; dump switch off while relock is low

* RELOCK STEERING
* Each side has one pmos or nmos switch to vc1 and an equal one to rdump, driven to the same rail. With
* rdump at vc1 the source and sink nodes then sit at one voltage in both states.
Xswr_up vc1 relock_up_gate spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u   ; 2 mA within the 0.375 V headroom at 2.0 V
Xswr_upd rdump relock_up_dump_gate spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u
Xswr_dn vc1 relock_dn_gate snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u
Xswr_dnd rdump relock_dn_dump_gate snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u

* RELOCK DUMP BUFFER
* The narrow pump's buffer, scaled. Its tails are 3/8 of the pump current, from the pump's own
* gates, so they scale with the code and the ramp and are off while relock is low. During a phase
* error rdump carries the whole current of the lagging side, and the 8 pF keep its step small until
* the buffer restores it.
Xrn_tail rtn gn avss avss sg13_hv_nmos w=480u l=0.5u ng=48 as=100p ad=96p ps=541.6u pd=499.2u   ; 750 uA at code 31, no larger because its gate slows the ramp steps
Xrn_in rdn1 vc1 rtn avss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=12p ps=79.2u pd=62.4u
Xrn_fb rdump rdump rtn avss sg13_hv_nmos w=60u l=0.5u ng=6 as=14.4p ad=12p ps=79.2u pd=62.4u
Xrn_ld1 rdn1 rdn1 avdd avdd sg13_hv_pmos w=480u l=1.5u ng=48 as=100p ad=96p ps=541.6u pd=499.2u   ; mirror load, wide so that the input pairs stay saturated at the ends
Xrn_ld2 rdump rdn1 avdd avdd sg13_hv_pmos w=480u l=1.5u ng=48 as=100p ad=96p ps=541.6u pd=499.2u
Xrp_tail rtp gp avdd avdd sg13_hv_pmos w=960u l=0.5u ng=96 as=196p ad=192p ps=1013.6u pd=998.4u   ; 750 uA at code 31
Xrp_in rdp1 vc1 rtp avdd sg13_hv_pmos w=120u l=0.5u ng=12 as=28p ad=24p ps=145.6u pd=124.8u
Xrp_fb rdump rdump rtp avdd sg13_hv_pmos w=120u l=0.5u ng=12 as=28p ad=24p ps=145.6u pd=124.8u
Xrp_ld1 rdp1 rdp1 avss avss sg13_hv_nmos w=320u l=2u ng=32 as=68p ad=64p ps=353.6u pd=332.8u   ; mirror load
Xrp_ld2 rdump rdp1 avss avss sg13_hv_nmos w=320u l=2u ng=32 as=68p ad=64p ps=353.6u pd=332.8u
* While relock is low the tails above are off, and two small tails from the narrow pump's
* references keep the buffer running, so rdump follows vc1 and the first relock cycle starts with
* both at one level. No switch joins the two: it would put the 8 pF on C1 in lock and under the
* calibration's forced pulse.
Xrn_keep rtn ib avss avss sg13_hv_nmos w=2u l=2u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; 4 uA, slews rdump at 0.5 V/us
Xrp_keep rtp pb avdd avdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 4 uA
Xcrdump1 rdump avss cap_cmim w=52u l=52u   ; 4 pF each
Xcrdump2 rdump avss cap_cmim w=52u l=52u

* WIRE ESTIMATES
Cw_sp sp avss 3f
Cw_sn sn avss 3f
Cw_dump dump avss 5f
Cw_rdump rdump avss 10f
Cw_spr spr avss 10f
Cw_snr snr avss 10f
Cw_gp gp avss 10f
Cw_gn gn avss 10f
Cw_up_gate_copy up_gate_copy avss 2f
Cw_dn_gate_copy dn_gate_copy avss 2f
Cw_p_up p_up avss 5f
Cw_q_dn q_dn avss 5f
Cw_relock_up_gate relock_up_gate avss 10f
Cw_relock_up_dump_gate relock_up_dump_gate avss 10f
Cw_relock_dn_gate relock_dn_gate avss 10f
Cw_relock_dn_dump_gate relock_dn_dump_gate avss 10f
Cw_vctrl vctrl avss 3f
Cw_vc1 vc1 avss 5f
Cw_ib ib avss 5f
Cw_pb pb avss 5f
Cw_up up avss 2f
Cw_upb upb avss 2f
Cw_dn dn avss 2f
Cw_dnb dnb avss 2f
.ends charge_pump
