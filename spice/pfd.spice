.subckt pfd dvdd dvss ref fb up upb dn dnb wide force_up rst

* UP FLIP-FLOP
* The master node precharges while the clock is low, and the slave node discharges on the rising
* edge when the master is high. Both have weak keepers because the reference period is long.
Xup_pre1 up_n1 rup dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; reset blocks the precharge
Xup_pre2 up_m ref up_n1 dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xup_mclr up_m rup dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xup_mk_p up_mk up_m dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xup_mk_n up_mk up_m dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xup_mkp up_m up_mk dvdd dvdd sg13_lv_pmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u   ; keeper, weak against precharge and clear
Xup_mkn up_m up_mk dvss dvss sg13_lv_nmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u
Xup_set1 up_qb up_m up_n2 dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xup_set2 up_n2 ref dvss dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u   ; the clock edge sets the flop
Xup_clr up_qb rupb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; outruns the set stack while the master clears
Xup_q_p up_q up_qb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u   ; drives the output and error gates
Xup_q_n up_q up_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xup_qkp up_qb up_q dvdd dvdd sg13_lv_pmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u   ; keeper, weak against set and clear
Xup_qkn up_qb up_q dvss dvss sg13_lv_nmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u

* DN FLIP-FLOP
Xdn_pre1 dn_n1 rdn dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xdn_pre2 dn_m fb dn_n1 dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xdn_mclr dn_m rdn dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xdn_mk_p dn_mk dn_m dvdd dvdd sg13_lv_pmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xdn_mk_n dn_mk dn_m dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.09p ad=0.09p ps=1.2u pd=1.2u
Xdn_mkp dn_m dn_mk dvdd dvdd sg13_lv_pmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u
Xdn_mkn dn_m dn_mk dvss dvss sg13_lv_nmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u
Xdn_set1 dn_qb dn_m dn_n2 dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xdn_set2 dn_n2 fb dvss dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xdn_clr dn_qb rdnb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xdn_q_p dn_q dn_qb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xdn_q_n dn_q dn_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xdn_qkp dn_qb dn_q dvdd dvdd sg13_lv_pmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u
Xdn_qkn dn_qb dn_q dvss dvss sg13_lv_nmos w=0.2u l=0.6u as=0.06p ad=0.06p ps=1u pd=1u

* RESET WITH DELAY
* Six slow inverters keep both outputs high for about 0.85 ns after the later edge. Shorter pulses
* leave the level shifter latch and the relock switch drivers unsettled, which makes the charge
* grow faster than the phase error near zero.
Xrand_pa rand_s up_qb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; high when both flip-flops are set
Xrand_pb both dn_qb rand_s dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xrand_na both up_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrand_nb both dn_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrdly1_p both_1 both dvdd dvdd sg13_lv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u   ; 0.4 um channels set the reset length
Xrdly1_n both_1 both dvss dvss sg13_lv_nmos w=0.25u l=0.4u as=0.075p ad=0.075p ps=1.1u pd=1.1u
Xrdly2_p both_2 both_1 dvdd dvdd sg13_lv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrdly2_n both_2 both_1 dvss dvss sg13_lv_nmos w=0.25u l=0.4u as=0.075p ad=0.075p ps=1.1u pd=1.1u
Xrdly3_p both_3 both_2 dvdd dvdd sg13_lv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrdly3_n both_3 both_2 dvss dvss sg13_lv_nmos w=0.25u l=0.4u as=0.075p ad=0.075p ps=1.1u pd=1.1u
Xrdly4_p both_4 both_3 dvdd dvdd sg13_lv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrdly4_n both_4 both_3 dvss dvss sg13_lv_nmos w=0.25u l=0.4u as=0.075p ad=0.075p ps=1.1u pd=1.1u
Xrdly5_p both_5 both_4 dvdd dvdd sg13_lv_pmos w=0.5u l=0.4u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrdly5_n both_5 both_4 dvss dvss sg13_lv_nmos w=0.25u l=0.4u as=0.075p ad=0.075p ps=1.1u pd=1.1u
Xrdly6_p both_d both_5 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xrdly6_n both_d both_5 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xrupg_pa rupg_s1 both_d dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrupg_pb rupg_s2 rst rupg_s1 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrupg_pc rupb force_up rupg_s2 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrupg_na rupb both_d dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrupg_nb rupb rst dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrupg_nc rupb force_up dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrupi_p rup rupb dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrupi_n rup rupb dvss dvss sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u
Xrdng_pa rdng_s1 both_d dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrdng_pb rdng_s2 rst rdng_s1 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrdng_pc rdnb force_up rdng_s2 dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xrdng_na rdnb both_d dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrdng_nb rdnb rst dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrdng_nc rdnb force_up dvss dvss sg13_lv_nmos w=0.7u l=0.13u as=0.21p ad=0.21p ps=2u pd=2u
Xrdni_p rdn rdnb dvdd dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xrdni_n rdn rdnb dvss dvss sg13_lv_nmos w=0.75u l=0.13u as=0.225p ad=0.225p ps=2.1u pd=2.1u

* OUTPUTS
* Grounded gate inputs give the up and dn paths the same gates and loads.
Xupo_pa upo_s up_q dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u   ; wide pmos for equal rise and fall
Xupo_pb upb force_up upo_s dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xupo_na upb up_q dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xupo_nb upb force_up dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xupd_p up upb dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u   ; drives one level shifter input
Xupd_n up upb dvss dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xdno_pa dno_s dn_q dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xdno_pb dnb dvss dno_s dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xdno_na dnb dn_q dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xdno_nb dnb dvss dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xdnd_p dn dnb dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xdnd_n dn dnb dvss dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* WIDE ERROR DETECT
* The error pulse and a copy delayed through an rppd and MIM RC pull the latch node down through an
* nmos stack. The RC spreads less over the corners than a chain of gates. The flag is held until a
* clear pulse that starts 0.5 to 1 ns after the falling reference edge, so the logic can sample it on
* that edge.
Xeup_pa eup_s up_qb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; series pmos as strong as the nmos, so the pulse keeps its width
Xeup_pb err_up dn_q eup_s dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xeup_na err_up up_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xeup_nb err_up dn_q dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xedn_pa edn_s dn_qb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xedn_pb err_dn up_q edn_s dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xedn_na err_dn dn_qb dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xedn_nb err_dn up_q dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xeor_pa eor_s err_up dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xeor_pb errb err_dn eor_s dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xeor_na errb err_up dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xeor_nb errb err_dn dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xedly1_p errb_1 errb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u   ; drives the RC and the stack
Xedly1_n errb_1 errb dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xerc_r errb_1 erc dvss rppd w=0.5u l=9u   ; about 5 kOhm, with the MIM and the stack gate sets the threshold near 60 ps
Xerc_c erc dvss cap_cmim w=2u l=2u   ; 6 fF
Xwset_a wide_a errb_1 wset_s dvss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u   ; sets the flag while the error outlasts the RC
Xwset_b wset_s erc dvss dvss sg13_lv_nmos w=6u l=0.13u as=1.8p ad=1.8p ps=12.6u pd=12.6u
Xwla_p wide_a wide_b dvdd dvdd sg13_lv_pmos w=0.3u l=0.3u as=0.09p ad=0.09p ps=1.2u pd=1.2u   ; weak, so that the stack wins
Xwla_n wide_a wide_b dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xwlb_pa wlb_s wide_clr dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xwlb_pb wide_b wide_a wlb_s dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xwlb_na wide_b wide_clr dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xwlb_nb wide_b wide_a dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xwbuf_p wide wide_a dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xwbuf_n wide wide_a dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xcdly1_p ref_1 ref dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u   ; long channels set the clear timing
Xcdly1_n ref_1 ref dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly2_p ref_2 ref_1 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly2_n ref_2 ref_1 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly3_p ref_3 ref_2 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly3_n ref_3 ref_2 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly4_p ref_4 ref_3 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly4_n ref_4 ref_3 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly5_p ref_5 ref_4 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly5_n ref_5 ref_4 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly6_p ref_6 ref_5 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly6_n ref_6 ref_5 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcdly7_p ref_7 ref_6 dvdd dvdd sg13_lv_pmos w=0.4u l=0.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
Xcdly7_n ref_7 ref_6 dvss dvss sg13_lv_nmos w=0.2u l=0.5u as=0.06p ad=0.06p ps=1u pd=1u
Xcpul_pa cpul_s ref_4 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcpul_pb wide_clr ref_7 cpul_s dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xcpul_na wide_clr ref_4 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xcpul_nb wide_clr ref_7 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* WIRE ESTIMATES
Cw_up_m up_m dvss 1f
Cw_dn_m dn_m dvss 1f
Cw_up_qb up_qb dvss 1.5f
Cw_dn_qb dn_qb dvss 1.5f
Cw_both both dvss 1f
Cw_both_d both_d dvss 1f
Cw_rup rup dvss 2f
Cw_rupb rupb dvss 2f
Cw_rdn rdn dvss 2f
Cw_rdnb rdnb dvss 2f
Cw_up up dvss 3f
Cw_upb upb dvss 3f
Cw_dn dn dvss 3f
Cw_dnb dnb dvss 3f
Cw_errb errb dvss 1f
Cw_erc erc dvss 0.5f
Cw_wide wide dvss 2f
.ends pfd
