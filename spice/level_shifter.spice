.subckt level_shifter dvdd avdd avss in out outb

* INPUT SPLIT
Xinv_p inb in dvdd dvdd sg13_lv_pmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u   ; drives 6 um of hv gate
Xinv_n inb in avss avss sg13_lv_nmos w=1.0u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LATCH
Xpull_x  x  inb avss avss sg13_hv_nmos w=6.0u l=0.45u ng=2 as=1.44p ad=1.2p ps=9.6u pd=6.8u  ; wide because its gate only sees dvdd
Xpull_xb xb in  avss avss sg13_hv_nmos w=6.0u l=0.45u ng=2 as=1.44p ad=1.2p ps=9.6u pd=6.8u
Xup_x    x  xb  avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u      ; five times weaker than the pull-down at 1.14 V
Xup_xb   xb x   avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u

* OUTPUT CHAINS
* The first inverter of each chain has a low threshold. The latch nodes rise slowly through the weak
* pmos and fall fast, so the low threshold evens out the rise and fall delays of out and outb.
Xa1_p a1 xb avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2.0u pd=2.0u
Xa1_n a1 xb avss avss sg13_hv_nmos w=2.0u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xa2_p a2 a1 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xa2_n a2 a1 avss avss sg13_hv_nmos w=0.75u l=0.45u as=0.3p ad=0.3p ps=2.3u pd=2.3u
Xa3_p out a2 avdd avdd sg13_hv_pmos w=3.0u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u        ; drives one pump switch bank
Xa3_n out a2 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xb1_p b1 x avdd avdd sg13_hv_pmos w=0.6u l=0.45u as=0.24p ad=0.24p ps=2.0u pd=2.0u
Xb1_n b1 x avss avss sg13_hv_nmos w=2.0u l=0.45u as=0.8p ad=0.8p ps=4.8u pd=4.8u
Xb2_p b2 b1 avdd avdd sg13_hv_pmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u
Xb2_n b2 b1 avss avss sg13_hv_nmos w=0.75u l=0.45u as=0.3p ad=0.3p ps=2.3u pd=2.3u
Xb3_p outb b2 avdd avdd sg13_hv_pmos w=3.0u l=0.45u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xb3_n outb b2 avss avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u

* WIRE ESTIMATES
Cw_inb inb avss 1f
Cw_x   x   avss 1.5f
Cw_xb  xb  avss 1.5f
Cw_a1  a1  avss 0.5f
Cw_a2  a2  avss 0.5f
Cw_b1  b1  avss 0.5f
Cw_b2  b2  avss 0.5f
Cw_out  out  avss 2f
Cw_outb outb avss 2f
.ends level_shifter
