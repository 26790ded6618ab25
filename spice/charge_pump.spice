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
* The vctrl switches follow upb and dnb, the latch nodes of the level shifters, which switch one
* stage ahead of up and dn on both edges. Each vctrl switch therefore closes before its dump switch
* opens, and the source and sink nodes never float into vctrl. The dn side needs one more inverter
* for its polarity.
Xbupb1_p upb_1 upb avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u   ; about 4 fF on the level shifter
Xbupb1_n upb_1 upb avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbupb2_p g_up upb_1 avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xbupb2_n g_up upb_1 avss avss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xbup1_p up_1 up avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xbup1_n up_1 up avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbup2_p g_upd up_1 avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xbup2_n g_upd up_1 avss avss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xbdnb1_p dnb_1 dnb avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xbdnb1_n dnb_1 dnb avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbdnb2_p dnb_2 dnb_1 avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=5.6u pd=5.6u
Xbdnb2_n dnb_2 dnb_1 avss avss sg13_hv_nmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xbdnb3_p g_dn dnb_2 avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xbdnb3_n g_dn dnb_2 avss avss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xbdn1_p dn_1 dn avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xbdn1_n dn_1 dn avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbdn2_p dn_2 dn_1 avdd avdd sg13_hv_pmos w=2.4u l=0.45u as=0.96p ad=0.96p ps=5.6u pd=5.6u
Xbdn2_n dn_2 dn_1 avss avss sg13_hv_nmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xbdn3_p g_dnd dn_2 avdd avdd sg13_hv_pmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xbdn3_n g_dnd dn_2 avss avss sg13_hv_nmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u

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
* headroom only loses its share of the transconductance. The long mirror loads keep both sides of
* each mirror equal at any dump voltage, which the first cut with 1 um loads did not above 1.6 V.
Xbn_tail tn ib avss avss sg13_hv_nmos w=36u l=2u ng=4 as=10.8p ad=7.2p ps=45.6u pd=28.8u   ; 72 uA
Xbn_in dn1 vctrl tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; small, its gate loads vctrl
Xbn_fb dump dump tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xbn_ld1 dn1 dn1 avdd avdd sg13_hv_pmos w=24u l=2u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u   ; mirror load
Xbn_ld2 dump dn1 avdd avdd sg13_hv_pmos w=24u l=2u ng=2 as=9.6p ad=4.8p ps=49.6u pd=24.8u
Xbp_tail tp pb avdd avdd sg13_hv_pmos w=72u l=2u ng=8 as=19.8p ad=14.4p ps=97.8u pd=57.6u   ; 72 uA
Xbp_in dp1 vctrl tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; small, its gate loads vctrl
Xbp_fb dump dump tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xbp_ld1 dp1 dp1 avss avss sg13_hv_nmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u   ; mirror load
Xbp_ld2 dump dp1 avss avss sg13_hv_nmos w=6u l=2u as=2.4p ad=2.4p ps=12.8u pd=12.8u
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
* With relock low and no current anywhere the gate lines only rested on leakage, and the operating
* point failed at -40 C. They are held at the rails instead.
Xgp_off gp relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xgn_off gn relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* RELOCK SWITCH DRIVERS
* Both dumps of the relock pump go to rdump, which is held at vc1, so overlap of a vc1 switch and its
* dump switch is harmless and a gap is not. Each vc1 switch follows the early latch node and each
* dump switch the later output. While relock is low the vc1 switches stay open and the dumps closed.
Xrlinv_p relockb relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xrlinv_n relockb relock avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xrup1_pa rup1_s g_up avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; first stage, equal on all four paths
Xrup1_pb rup_1 relockb rup1_s avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrup1_na rup_1 g_up avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xrup1_nb rup_1 relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xrup2_p rup_2 rup_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xrup2_n rup_2 rup_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xrup3_p rup_3 rup_2 avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xrup3_n rup_3 rup_2 avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrup4_p rup_g rup_3 avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=48.8u pd=48.8u   ; drives the 160 um vc1 switch
Xrup4_n rup_g rup_3 avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u
Xrupd1_pa rupd_1 g_upd avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrupd1_pb rupd_1 relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrupd1_na rupd_1 g_upd rupd1_s avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrupd1_nb rupd1_s relock avss avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrupd2_p rupd_2 rupd_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xrupd2_n rupd_2 rupd_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xrupd3_p rupd_3 rupd_2 avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xrupd3_n rupd_3 rupd_2 avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrupd4_p rupd_g rupd_3 avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=48.8u pd=48.8u
Xrupd4_n rupd_g rupd_3 avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u
Xrdn1_pa rdn_1 g_dn avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrdn1_pb rdn_1 relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrdn1_na rdn_1 g_dn rdn1_s avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrdn1_nb rdn1_s relock avss avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xrdn2_p rdn_2 rdn_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xrdn2_n rdn_2 rdn_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xrdn3_p rdn_3 rdn_2 avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xrdn3_n rdn_3 rdn_2 avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrdn4_p rdn_g rdn_3 avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=48.8u pd=48.8u   ; as large as the pmos side, so both edges line up
Xrdn4_n rdn_g rdn_3 avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u
Xrdnd1_pa rdnd1_s g_dnd avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrdnd1_pb rdnd_1 relockb rdnd1_s avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrdnd1_na rdnd_1 g_dnd avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xrdnd1_nb rdnd_1 relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xrdnd2_p rdnd_2 rdnd_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xrdnd2_n rdnd_2 rdnd_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xrdnd3_p rdnd_3 rdnd_2 avdd avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
Xrdnd3_n rdnd_3 rdnd_2 avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrdnd4_p rdnd_g rdnd_3 avdd avdd sg13_hv_pmos w=24u l=0.45u as=9.6p ad=9.6p ps=48.8u pd=48.8u
Xrdnd4_n rdnd_g rdnd_3 avss avss sg13_hv_nmos w=12u l=0.45u as=4.8p ad=4.8p ps=24.8u pd=24.8u

* RELOCK STEERING
Xswr_up vc1 rup_g spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u   ; 2 mA within the 0.375 V headroom at 2.0 V
Xswr_upd rdump rupd_g spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u
Xswr_dn vc1 rdn_g snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u
Xswr_dnd rdump rdnd_g snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u
* The pmos dump switch cannot pass the source current into an rdump below about 1 V, while the
* nmos one still sinks, so rdump latched low at power-up. Each dump switch has a complement that is
* on whenever its vc1 switch is off, so the two currents meet at rdump at any voltage.
Xswr_upn rdump rup_g spr avss sg13_hv_nmos w=20u l=0.45u ng=2 as=8p ad=4p ps=21.6u pd=10.8u     ; passes 2 mA with rdump near ground
Xswr_dnp rdump rdn_g snr avdd sg13_hv_pmos w=40u l=0.45u ng=4 as=12p ad=8p ps=31.6u pd=20u

* RELOCK DUMP BUFFER
* The narrow pump's buffer, scaled. Its tails are quarters of the pump current, from the pump's own
* gates, so they scale with the code and the ramp and are off while relock is low. During a phase
* error rdump carries the whole current of the lagging side, and the 8 pF keep its step small until
* the buffer restores it.
Xrn_tail rtn gn avss avss sg13_hv_nmos w=320u l=0.5u ng=32 as=68p ad=64p ps=353.6u pd=332.8u   ; 500 uA at code 31
Xrn_in rdn1 vc1 rtn avss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=8p ps=62.4u pd=41.6u
Xrn_fb rdump rdump rtn avss sg13_hv_nmos w=40u l=0.5u ng=4 as=12p ad=8p ps=62.4u pd=41.6u
Xrn_ld1 rdn1 rdn1 avdd avdd sg13_hv_pmos w=160u l=1.5u ng=16 as=36p ad=32p ps=187.2u pd=166.4u   ; mirror load
Xrn_ld2 rdump rdn1 avdd avdd sg13_hv_pmos w=160u l=1.5u ng=16 as=36p ad=32p ps=187.2u pd=166.4u
Xrp_tail rtp gp avdd avdd sg13_hv_pmos w=640u l=0.5u ng=64 as=132p ad=128p ps=675.2u pd=654.4u   ; 500 uA at code 31
Xrp_in rdp1 vc1 rtp avdd sg13_hv_pmos w=80u l=0.5u ng=8 as=20p ad=16p ps=104u pd=83.2u
Xrp_fb rdump rdump rtp avdd sg13_hv_pmos w=80u l=0.5u ng=8 as=20p ad=16p ps=104u pd=83.2u
Xrp_ld1 rdp1 rdp1 avss avss sg13_hv_nmos w=80u l=2u ng=8 as=20p ad=16p ps=104u pd=83.2u   ; mirror load
Xrp_ld2 rdump rdp1 avss avss sg13_hv_nmos w=80u l=2u ng=8 as=20p ad=16p ps=104u pd=83.2u
* While relock is low the pump carries no current and rdump rests on vc1, so the first relock
* cycle starts with both at one level.
Xrdz_n rdump relockb vc1 avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xrdz_p rdump relock vc1 avdd sg13_hv_pmos w=8u l=0.45u as=3.2p ad=3.2p ps=16.8u pd=16.8u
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
Cw_vctrl vctrl avss 3f
Cw_vc1 vc1 avss 5f
Cw_ib ib avss 5f
Cw_pb pb avss 5f
Cw_up up avss 2f
Cw_upb upb avss 2f
Cw_dn dn avss 2f
Cw_dnb dnb avss 2f
.ends charge_pump
