.subckt level_shifter dvdd avdd avss in out outb

* INPUT SPLIT
Xinv_p inb in dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u   ; drives 8 um of hv gate
Xinv_n inb in avss avss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* LATCH
* outb is the latch node itself. It falls fast through the pull-down and rises slowly through
* the pmos, so the pump's input gates on outb must stay as small as those on out.
Xpull_xb outb in  avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.92p ad=1.6p ps=12.8u pd=9.0u   ; gate only sees dvdd
Xpull_x  x    inb avss avss sg13_hv_nmos w=8u l=0.45u ng=2 as=1.92p ad=1.6p ps=12.8u pd=9.0u
Xup_x    x    outb avdd avdd sg13_hv_pmos w=0.8u l=0.45u as=0.32p ad=0.32p ps=2.4u pd=2.4u   ; x only drives one pmos gate
Xup_xb   outb x    avdd avdd sg13_hv_pmos w=1.6u l=0.45u as=0.64p ad=0.64p ps=4.0u pd=4.0u   ; 1.7 times weaker than the pull-down at ss_hot

* OUTPUT
* Sized for the pump's input inverters on up and dn (7 to 8 fF). The relock instance drives about
* 0.28 pF of relock pump gates, most of it the 96 um Xrelock_up_dump_gate_n_relock, so its output
* takes about 5.5 ns from 10 to 90 % at tt and 9 ns at ss_hot.
Xout_p out outb avdd avdd sg13_hv_pmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u
Xout_n out outb avss avss sg13_hv_nmos w=1.2u l=0.45u as=0.48p ad=0.48p ps=3.2u pd=3.2u   ; strong, trips early on the slow rise of outb

* WIRE ESTIMATES
Cw_inb inb avss 1f
Cw_x   x   avss 1f
Cw_xb  outb avss 1.5f
Cw_out out avss 1.5f
.ends level_shifter
