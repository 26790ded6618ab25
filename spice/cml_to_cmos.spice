.subckt cml_to_cmos in_p in_n out ib avdd dvdd avss

* BIAS
Xref    ib    ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u           ; 50 uA reference
Xsink_p g_p   ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u         ; 50 uA follower and shift
Xsink_n g_n   ib avss avss sg13_hv_nmos w=4u l=1u as=1.2p ad=1.2p ps=8.6u pd=8.6u

* LEVEL SHIFT
* One Vbe and 0.75 V down brings the inputs to the common mode of the lv comparator on dvdd.
Xef_p avdd in_p sh_p avss npn13G2 Nx=1
Xef_n avdd in_n sh_n avss npn13G2 Nx=1
Xrs_p sh_p g_p avss rppd w=0.5u l=29u                                                      ; 0.75 V at 50 uA
Xrs_n sh_n g_n avss rppd w=0.5u l=29u
Xcs_p sh_p g_p cap_cmim w=6u l=6u                                                          ; ten times the comparator gate
Xcs_n sh_n g_n cap_cmim w=6u l=6u

* COMPARATOR
* The tail is a plain rppd, since the comparator only has to resolve the sign of g_p - g_n.
Xin_p d1 g_p cm avss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xin_n x  g_n cm avss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xrt   cm avss avss rppd w=1u l=6u                                                          ; about 100 uA at tt
Xld_d d1 d1 dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u
Xld_m x  d1 dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u

* OUTPUT BUFFER
Xb1_p xb  x  dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xb1_n xb  x  avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xb2_p out xb dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.2p ad=1.2p ps=8.6u pd=8.6u           ; drives the cell 2 clock
Xb2_n out xb avss avss sg13_lv_nmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u

* WIRE ESTIMATES
Cw_sh_p sh_p avss 2f
Cw_sh_n sh_n avss 2f
Cw_g_p  g_p  avss 2f
Cw_g_n  g_n  avss 2f
Cw_cm   cm   avss 1f
Cw_d1   d1   avss 1f
Cw_x    x    avss 2f
Cw_xb   xb   avss 1f
Cw_out  out  avss 4f
.ends cml_to_cmos
