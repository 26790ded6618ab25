.subckt cml_div2 in_p in_n out_p out_n ib avdd avss

* BIAS
* The reference and every sink share L = 1 um so the ratios hold at every corner.
Xref   ib ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u           ; 50 uA reference, pin near 0.9 V
Xtail_m tail_m ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 200 uA master tail
Xtail_s tail_s ib avss avss sg13_hv_nmos w=4u l=1u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u   ; 200 uA slave tail
Xsink_p ck_p ib avss avss sg13_hv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u     ; 100 uA follower
Xsink_n ck_n ib avss avss sg13_hv_nmos w=4u l=1u m=2 as=1.2p ad=1.2p ps=8.6u pd=8.6u

* CLOCK FOLLOWERS
* One Vbe down so the clock pair sits below the data pairs without saturating.
Xef_p avdd in_p ck_p avss npn13G2 Nx=1
Xef_n avdd in_n ck_n avss npn13G2 Nx=1

* MASTER LATCH
* Tracks while in_n is high. Data come crossed from the slave, so the pair toggles.
Xm_clk_t em_t ck_n tail_m avss npn13G2 Nx=1
Xm_clk_h em_h ck_p tail_m avss npn13G2 Nx=1
Xm_d_p m_n out_n em_t avss npn13G2 Nx=1
Xm_d_n m_p out_p em_t avss npn13G2 Nx=1
Xm_h_p m_n m_p em_h avss npn13G2 Nx=1
Xm_h_n m_p m_n em_h avss npn13G2 Nx=1
Xm_rl_p avdd m_p avss rppd w=1u l=5.4u                                            ; 0.35 V swing at 200 uA
Xm_rl_n avdd m_n avss rppd w=1u l=5.4u

* SLAVE LATCH
Xs_clk_t es_t ck_p tail_s avss npn13G2 Nx=1
Xs_clk_h es_h ck_n tail_s avss npn13G2 Nx=1
Xs_d_p out_n m_p es_t avss npn13G2 Nx=1
Xs_d_n out_p m_n es_t avss npn13G2 Nx=1
Xs_h_p out_n out_p es_h avss npn13G2 Nx=1
Xs_h_n out_p out_n es_h avss npn13G2 Nx=1
Xs_rl_p avdd out_p avss rppd w=1u l=5.4u
Xs_rl_n avdd out_n avss rppd w=1u l=5.4u

* WIRE ESTIMATES
Cw_ck_p ck_p avss 3f
Cw_ck_n ck_n avss 3f
Cw_m_p m_p avss 3f
Cw_m_n m_n avss 3f
Cw_s_p out_p avss 4f
Cw_s_n out_n avss 4f
Cw_em em_t avss 1f
Cw_es es_t avss 1f
.ends cml_div2
