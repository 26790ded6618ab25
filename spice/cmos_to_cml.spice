.subckt cmos_to_cml in out_p out_n ib avdd dvdd avss

* BIAS
* The pair bases take dvdd levels directly, so the tail node sits about 0.3 V above avss and the
* tail is a wide lv device.
Xref  ib   ib avss avss sg13_lv_nmos w=4u l=0.5u as=1.2p ad=1.2p ps=8.6u pd=8.6u             ; 50 uA reference, pin near 0.55 V
Xtail tail ib avss avss sg13_lv_nmos w=4u l=0.5u m=4 as=1.2p ad=1.2p ps=8.6u pd=8.6u       ; 200 uA, matches the swing of cell 1

* CASCODE BIAS
* The pair alone would see 2.2 V from collector to emitter, above the npn BVceo, so cascodes hold
* its collectors near 1 V. Their bases sit at three quarters of avdd.
* The capacitors divide in the same ratio as the resistors, so cas follows avdd as it ramps. A cap
* to avss alone would let cas lag by a few ns at power-up, and the cascodes would see over 2 V.
Xrb_up avdd cas  avss rppd w=0.5u l=50u
Xrb_dn cas  avss avss rppd w=0.5u l=150u
Xcb_up avdd cas  cap_cmim w=6u l=9u                                                        ; three times Xcb_dn, as Xrb_dn is three times Xrb_up
Xcb_dn cas  avss cap_cmim w=6u l=3u

* COMPLEMENT
Xinv_p inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xinv_n inb in avss avss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PAIR
* Bleeds hold each cascode on, so the emitter on the off side never floats. The outputs both sit
* 15 mV lower for it, and the swing is unchanged.
Xq_p  col_n in  tail avss npn13G2 Nx=1
Xq_n  col_p inb tail avss npn13G2 Nx=1
Xc_p  out_n cas col_n avss npn13G2 Nx=1
Xc_n  out_p cas col_p avss npn13G2 Nx=1
Xrl_p avdd out_p avss rppd w=1u l=5.4u                                                      ; same load unit as cml_div23, so vref sits mid-swing
Xrl_n avdd out_n avss rppd w=1u l=5.4u
Xbl_p col_p avss avss rppd w=0.5u l=200u                                                    ; about 10 uA, so the cascode on the off side keeps conducting
Xbl_n col_n avss avss rppd w=0.5u l=200u

* WIRE ESTIMATES
Cw_inb  inb  avss 1f
Cw_tail tail avss 2f
Cw_col  col_p avss 1f
Cw_coln col_n avss 1f
Cw_out_p out_p avss 6f                                                                      ; runs back to cell 1
Cw_out_n out_n avss 6f
.ends cmos_to_cml
