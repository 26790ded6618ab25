.subckt charge_pump avdd avss up upb dn dnb icp6 icp5 icp4 icp3 icp2 icp1 icp0 boost5 boost4 boost3 boost2 boost1 boost0 relock vctrl vc1 ib

* REFERENCE BRANCHES
Xref ib ib avss avss sg13_hv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=32.4u pd=32.4u   ; 25 units of the 2 uA cell
Xmirp pb ib avss avss sg13_hv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=32.4u pd=32.4u   ; 50 uA into the pmos reference
Xrefp pb pb avdd avdd sg13_hv_pmos w=50u l=2u ng=5 as=12p ad=12p ps=62.4u pd=62.4u   ; 25 units of the 2 uA source cell
Xmirr pbr ib avss avss sg13_hv_nmos w=25u l=2u ng=5 as=6p ad=6p ps=32.4u pd=32.4u   ; 50 uA into the relock source reference
Xrefpr pbr pbr avdd avdd sg13_hv_pmos w=30u l=0.5u ng=3 as=8p ad=8p ps=41.6u pd=41.6u   ; relock source reference, 50 uA
Xmirnr nbr pb avdd avdd sg13_hv_pmos w=50u l=2u ng=5 as=12p ad=12p ps=62.4u pd=62.4u   ; 50 uA into the relock sink reference
Xrefnr nbr nbr avss avss sg13_hv_nmos w=20u l=1u ng=2 as=8p ad=4p ps=41.6u pd=20.8u   ; relock sink reference, 50 uA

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

* NARROW STEERING
* Off-state current goes to the dump node, which an amplifier holds at vctrl, so the source
* and sink nodes sit at the output voltage when they switch over and share no charge.
Xsw_up vctrl upb sp avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u   ; body effect leaves little overdrive near 2.0 V
Xsw_upd dump up sp avdd sg13_hv_pmos w=10u l=0.45u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xsw_dn vctrl dn sn avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u   ; no wider, to keep the vctrl load under 30 fF
Xsw_dnd dump dnb sn avss sg13_hv_nmos w=5u l=0.45u as=2p ad=2p ps=10.8u pd=10.8u

* DUMP BUFFER
* Complementary input pairs with their outputs tied cover 0.5 to 2.0 V. Whichever pair runs
* out of headroom only loses its share of the transconductance.
Xbn_tail tn ib avss avss sg13_hv_nmos w=12u l=2u as=4.8p ad=4.8p ps=24.8u pd=24.8u   ; 24 uA, slews the dump node back within a few ns
Xbn_in dn1 vctrl tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; small, its gate loads vctrl
Xbn_fb dump dump tn avss sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xbn_ld1 dn1 dn1 avdd avdd sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; mirror load
Xbn_ld2 dump dn1 avdd avdd sg13_hv_pmos w=2u l=1u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xbp_tail tp pb avdd avdd sg13_hv_pmos w=24u l=2u as=9.6p ad=9.6p ps=48.8u pd=48.8u   ; 24 uA
Xbp_in dp1 vctrl tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; small, its gate loads vctrl
Xbp_fb dump dump tp avdd sg13_hv_pmos w=4u l=0.5u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xbp_ld1 dp1 dp1 avss avss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; mirror load
Xbp_ld2 dump dp1 avss avss sg13_hv_nmos w=1u l=1u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xcdump dump avss cap_cmim w=26u l=26u   ; 1 pF holds the dump node through a pump pulse

* RELOCK CODE DECODE
Xbst0_pa bstb0 boost0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst0_pb bstb0 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst0_na bstb0 boost0 bst0_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst0_nb bst0_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst0_ip bst0 bstb0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst0_in bst0 bstb0 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xbst1_pa bstb1 boost1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst1_pb bstb1 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst1_na bstb1 boost1 bst1_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst1_nb bst1_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst1_ip bst1 bstb1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst1_in bst1 bstb1 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xbst2_pa bstb2 boost2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst2_pb bstb2 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst2_na bstb2 boost2 bst2_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst2_nb bst2_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst2_ip bst2 bstb2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst2_in bst2 bstb2 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xbst3_pa bstb3 boost3 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst3_pb bstb3 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst3_na bstb3 boost3 bst3_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst3_nb bst3_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst3_ip bst3 bstb3 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst3_in bst3 bstb3 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xbst4_pa bstb4 boost4 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst4_pb bstb4 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst4_na bstb4 boost4 bst4_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst4_nb bst4_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst4_ip bst4 bstb4 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst4_in bst4 bstb4 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xbst5_pa bstb5 boost5 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst5_pb bstb5 relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst5_na bstb5 boost5 bst5_s avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst5_nb bst5_s relock avss avss sg13_hv_nmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2u pd=2u
Xbst5_ip bst5 bstb5 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xbst5_in bst5 bstb5 avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* RELOCK SINKS AND SOURCES
Xgnr0_on gnr0 bst0 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr0_off gnr0 bstb0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr0 snr gnr0 avss avss sg13_hv_nmos w=25.6u l=1u ng=3 as=6.827p ad=6.827p ps=35.733u pd=35.733u   ; 64 uA
Xgpr0_on gpr0 bstb0 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr0_off gpr0 bst0 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr0 spr gpr0 avdd avdd sg13_hv_pmos w=38.4u l=0.5u ng=4 as=11.52p ad=7.68p ps=60u pd=40u   ; wide for the 0.375 V headroom at 2.0 V
Xgnr1_on gnr1 bst1 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr1_off gnr1 bstb1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr1 snr gnr1 avss avss sg13_hv_nmos w=51.2u l=1u ng=6 as=13.653p ad=10.24p ps=71.467u pd=53.6u   ; 128 uA
Xgpr1_on gpr1 bstb1 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr1_off gpr1 bst1 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr1 spr gpr1 avdd avdd sg13_hv_pmos w=76.8u l=0.5u ng=8 as=19.2p ad=15.36p ps=100u pd=80u
Xgnr2_on gnr2 bst2 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr2_off gnr2 bstb2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr2 snr gnr2 avss avss sg13_hv_nmos w=102.4u l=1u ng=11 as=22.342p ad=22.342p ps=116.509u pd=116.509u   ; 256 uA
Xgpr2_on gpr2 bstb2 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr2_off gpr2 bst2 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr2 spr gpr2 avdd avdd sg13_hv_pmos w=153.6u l=0.5u ng=16 as=34.56p ad=30.72p ps=180u pd=160u
Xgnr3_on gnr3 bst3 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr3_off gnr3 bstb3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr3 snr gnr3 avss avss sg13_hv_nmos w=204.8u l=1u ng=21 as=42.91p ad=42.91p ps=223.352u pd=223.352u   ; 512 uA
Xgpr3_on gpr3 bstb3 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr3_off gpr3 bst3 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr3 spr gpr3 avdd avdd sg13_hv_pmos w=307.2u l=0.5u ng=31 as=63.422p ad=63.422p ps=329.91u pd=329.91u
Xgnr4_on gnr4 bst4 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr4_off gnr4 bstb4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr4 snr gnr4 avss avss sg13_hv_nmos w=409.6u l=1u ng=41 as=83.918p ad=83.918p ps=436.39u pd=436.39u   ; 1024 uA
Xgpr4_on gpr4 bstb4 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr4_off gpr4 bst4 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr4 spr gpr4 avdd avdd sg13_hv_pmos w=614.4u l=0.5u ng=62 as=126.844p ad=122.88p ps=659.819u pd=639.2u
Xgnr5_on gnr5 bst5 nbr avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgnr5_off gnr5 bstb5 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsinkr5 snr gnr5 avss avss sg13_hv_nmos w=819.2u l=1u ng=82 as=167.836p ad=163.84p ps=872.78u pd=852u   ; 2048 uA
Xgpr5_on gpr5 bstb5 pbr avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xgpr5_off gpr5 bst5 avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xsrcr5 spr gpr5 avdd avdd sg13_hv_pmos w=1228.8u l=0.5u ng=123 as=247.758p ad=247.758p ps=1288.39u pd=1288.39u

* RELOCK SWITCH DRIVERS
* The relock pump dumps to the rails, so a vc1 switch and its dump switch must never be on together.
* Each vc1 switch turns on one stage after its dump switch turns off, and turns off straight from the
* early level shifter output, before the dump switch turns back on. While relock is low both vc1
* switches stay open.
Xrlinv_p relockb relock avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xrlinv_n relockb relock avss avss sg13_hv_nmos w=0.3u l=0.45u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xdrv_up1_pa up_s upb avdd avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; nor, matched to the nand of the dn side
Xdrv_up1_pb up_1 relockb up_s avdd sg13_hv_pmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u
Xdrv_up1_na up_1 upb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdrv_up1_nb up_1 relockb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xdrv_up2_p up_2 up_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xdrv_up2_n up_2 up_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xdrv_up3_p up_r up_2 avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u   ; dump switch gate
Xdrv_up3_n up_r up_2 avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u
Xdrv_upb_pa upb_r up_r avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u   ; nand of up_r and up drives the vc1 switch gate
Xdrv_upb_pb upb_r up avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xdrv_upb_na upb_r up_r upb_s avss sg13_hv_nmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xdrv_upb_nb upb_s up avss avss sg13_hv_nmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u
Xdrv_dn1_pa dn_1 dn avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u   ; nand
Xdrv_dn1_pb dn_1 relock avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xdrv_dn1_na dn_1 dn dn_s avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xdrv_dn1_nb dn_s relock avss avss sg13_hv_nmos w=2u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xdrv_dn2_p dn_2 dn_1 avdd avdd sg13_hv_pmos w=3u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xdrv_dn2_n dn_2 dn_1 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xdrv_dn3_p dnb_r dn_2 avdd avdd sg13_hv_pmos w=16u l=0.45u ng=2 as=6.4p ad=3.2p ps=33.6u pd=16.8u   ; dump switch gate
Xdrv_dn3_n dnb_r dn_2 avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u
Xdrv_dnb_pa dnb_ps dnb_r avdd avdd sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=6.4p ps=50.4u pd=33.6u   ; nor of dnb_r and dnb drives the vc1 switch gate
Xdrv_dnb_pb dn_r dnb dnb_ps avdd sg13_hv_pmos w=32u l=0.45u ng=4 as=9.6p ad=6.4p ps=50.4u pd=33.6u
Xdrv_dnb_na dn_r dnb_r avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u
Xdrv_dnb_nb dn_r dnb avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=3.2p ad=1.6p ps=17.6u pd=8.8u

* RELOCK STEERING
* The dumps go to the rails, because no buffer can follow vc1 with 2 mA steps. The switch nodes
* therefore share some charge with C1 every cycle, which acts as a fixed phase offset in relock.
Xswr_up vc1 upb_r spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u   ; 2 mA within the 0.375 V headroom at 2.0 V
Xswr_upd avss up_r spr avdd sg13_hv_pmos w=160u l=0.45u ng=6 as=42.667p ad=32p ps=216.533u pd=162.4u
Xswr_dn vc1 dn_r snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u
Xswr_dnd avdd dnb_r snr avss sg13_hv_nmos w=60u l=0.45u ng=3 as=16p ad=16p ps=81.6u pd=81.6u

* WIRE ESTIMATES
Cw_sp sp avss 3f
Cw_sn sn avss 3f
Cw_dump dump avss 5f
Cw_spr spr avss 10f
Cw_snr snr avss 10f
Cw_vctrl vctrl avss 3f
Cw_vc1 vc1 avss 5f
Cw_ib ib avss 5f
Cw_pb pb avss 5f
Cw_pbr pbr avss 5f
Cw_nbr nbr avss 5f
.ends charge_pump
