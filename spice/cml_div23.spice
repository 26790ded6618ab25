.subckt cml_div23 clk_p clk_n p mod_in_p mod_in_n mod_out out_p out_n ib avdd avss

* BIAS
Xref     ib     ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u          ; 50 uA reference
Xtail_am tail_am ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ; 200 uA per latch
Xtail_as tail_as ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xtail_mm tail_mm ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xtail_ms tail_ms ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xsink_p  ck_p   ib avss avss sg13_hv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u    ; 100 uA follower
Xsink_n  ck_n   ib avss avss sg13_hv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u
Xsink_r  vref   ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u        ; one unit, as the reference, so the ratio holds at every corner

* REFERENCE LEVEL
* The two AND/NOR gates of the cell are single-ended wired-OR data stages against vref, so each
* latch keeps two levels of series gating. vref sits half a swing below avdd, a quarter of the
* latch current through two load units.
Xr_ref1 avdd  vref1 avss rppd w=1u l=5.4u
Xr_ref2 vref1 vref  avss rppd w=1u l=5.4u
Xc_ref  avdd  vref  cap_cmim w=8u l=8u                                                      ; holds vref against emitter kicks

* PROGRAM LEVEL
* With p low the force device sits at avdd and wins the Mp data stage, so Mp stays low.
* With p high it is pulled 0.65 V below avdd and stays off without reverse-biasing its emitter hard.
Xr_pf_up avdd pf   avss rppd w=0.5u l=60u
Xr_pf_dn pf   pf_s avss rppd w=0.5u l=170u
Xpsw     pf_s p    avss avss sg13_hv_nmos w=1u l=0.45u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* CLOCK FOLLOWERS
Xef_p avdd clk_p ck_p avss npn13G2 Nx=1
Xef_n avdd clk_n ck_n avss npn13G2 Nx=1

* A MASTER
* Data stage is NOR(A, Mp), tracking while clk is low.
Xam_ct  am_e  ck_n  tail_am avss npn13G2 Nx=1
Xam_ch  am_h  ck_p  tail_am avss npn13G2 Nx=1
Xam_da  am_p  out_n   am_e    avss npn13G2 Nx=1
Xam_dm  am_p  mod_out  am_e    avss npn13G2 Nx=1
Xam_dr  am_n  vref  am_e    avss npn13G2 Nx=1
Xam_hp  am_n  am_p  am_h    avss npn13G2 Nx=1
Xam_hn  am_p  am_n  am_h    avss npn13G2 Nx=1
Xam_rp  avdd  am_p  avss rppd w=1u l=5.4u                                                    ; 0.34 V swing at 200 uA
Xam_rn  avdd  am_n  avss rppd w=1u l=5.4u

* A SLAVE
* The slave drives out as the complement of A, so cell 2 is clocked as A falls and its
* modulus has two or three clk periods to reach the Mp master.
Xas_ct  as_e  ck_p  tail_as avss npn13G2 Nx=1
Xas_ch  as_h  ck_n  tail_as avss npn13G2 Nx=1
Xas_dp  out_p   am_p  as_e    avss npn13G2 Nx=1
Xas_dn  out_n   am_n  as_e    avss npn13G2 Nx=1
Xas_hp  out_p   out_n   as_h    avss npn13G2 Nx=1
Xas_hn  out_n   out_p   as_h    avss npn13G2 Nx=1
Xas_rp  avdd  out_n   avss rppd w=1u l=5.4u
Xas_rn  avdd  out_p   avss rppd w=1u l=5.4u

* MP MASTER
* Data stage is A and mod_in and p, written as NOR of the complements.
Xmm_ct  mm_e  ck_n  tail_mm avss npn13G2 Nx=1
Xmm_ch  mm_h  ck_p  tail_mm avss npn13G2 Nx=1
Xmm_da  mm_p  out_p   mm_e    avss npn13G2 Nx=1
Xmm_dm  mm_p  mod_in_n mm_e avss npn13G2 Nx=1
Xmm_dp  mm_p  pf    mm_e    avss npn13G2 Nx=1
Xmm_dr  mm_n  vref  mm_e    avss npn13G2 Nx=1
Xmm_hp  mm_n  mm_p  mm_h    avss npn13G2 Nx=1
Xmm_hn  mm_p  mm_n  mm_h    avss npn13G2 Nx=1
Xmm_rp  avdd  mm_p  avss rppd w=1u l=5.4u
Xmm_rn  avdd  mm_n  avss rppd w=1u l=5.4u

* MP SLAVE
* mod_out is M and p, which no cell of this chain uses.
Xms_ct  ms_e  ck_p  tail_ms avss npn13G2 Nx=1
Xms_ch  ms_h  ck_n  tail_ms avss npn13G2 Nx=1
Xms_dp  mp_n  mm_p  ms_e    avss npn13G2 Nx=1
Xms_dn  mod_out  mm_n  ms_e    avss npn13G2 Nx=1
Xms_hp  mp_n  mod_out  ms_h    avss npn13G2 Nx=1
Xms_hn  mod_out  mp_n  ms_h    avss npn13G2 Nx=1
Xms_rp  avdd  mod_out  avss rppd w=1u l=5.4u
Xms_rn  avdd  mp_n  avss rppd w=1u l=5.4u

* WIRE ESTIMATES
Cw_ck_p ck_p avss 3f
Cw_ck_n ck_n avss 3f
Cw_am_p am_p avss 3f
Cw_am_n am_n avss 2f
Cw_mm_p mm_p avss 3f
Cw_mm_n mm_n avss 2f
Cw_mod  mod_out avss 3f
Cw_mp_n mp_n avss 2f
Cw_out_p out_p avss 4f
Cw_out_n out_n avss 4f
Cw_vref vref avss 3f
Cw_vref1 vref1 avss 1f
.ends cml_div23
