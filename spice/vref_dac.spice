.subckt vref_dac avdd avss code6 code5 code4 code3 code2 code1 code0 vr

* R-2R LADDER
* A 7-bit R-2R ladder switched between avdd and avss keeps the DAC small (44 instances) in the
* matrix of the loop deck. The rails are stiff references, so the code-dependent ladder current
* needs no buffered taps, and vr scales with avdd. Each leg resistor is 1.5 um shorter than the 2R
* unit to make up for the on resistance of its driver (about 0.4 kOhm), which would otherwise leave
* the code 63 to 64 step short by one LSB.
Xterm n0 avss avss rppd w=1u l=57u   ; 2R unit, 14.7 kOhm
Xleg0 n0 leg0 avss rppd w=1u l=55.5u   ; 2R less the driver
Xser0 n0 n1 avss rppd w=1u l=57u m=2   ; R as two units in parallel
Xleg1 n1 leg1 avss rppd w=1u l=55.5u
Xser1 n1 n2 avss rppd w=1u l=57u m=2
Xleg2 n2 leg2 avss rppd w=1u l=55.5u
Xser2 n2 n3 avss rppd w=1u l=57u m=2
Xleg3 n3 leg3 avss rppd w=1u l=55.5u
Xser3 n3 n4 avss rppd w=1u l=57u m=2
Xleg4 n4 leg4 avss rppd w=1u l=55.5u
Xser4 n4 n5 avss rppd w=1u l=57u m=2
Xleg5 n5 leg5 avss rppd w=1u l=55.5u
Xser5 n5 vr avss rppd w=1u l=57u m=2
Xleg6 vr leg6 avss rppd w=1u l=55.5u

* OUTPUT DIVIDER
* The ladder gives avdd * code / 128 behind R. The divider maps it onto 0.5 to 2.0 V and brings
* the output resistance to about 4.4 kOhm, so a full-scale preset of C1 settles within 80 ns.
Xra avdd vr avss rppd w=1u l=86u   ; 22 kOhm
Xrb vr avss avss rppd w=1u l=88u

* LEG DRIVERS
Xinv6_p codeb6 code6 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; static, small
Xinv6_n codeb6 code6 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv6_p leg6 codeb6 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u   ; same on resistance as the nmos
Xdrv6_n leg6 codeb6 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv5_p codeb5 code5 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv5_n codeb5 code5 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv5_p leg5 codeb5 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv5_n leg5 codeb5 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv4_p codeb4 code4 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv4_n codeb4 code4 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv4_p leg4 codeb4 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv4_n leg4 codeb4 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv3_p codeb3 code3 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv3_n codeb3 code3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv3_p leg3 codeb3 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv3_n leg3 codeb3 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv2_p codeb2 code2 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv2_n codeb2 code2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv2_p leg2 codeb2 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv2_n leg2 codeb2 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv1_p codeb1 code1 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv1_n codeb1 code1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv1_p leg1 codeb1 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv1_n leg1 codeb1 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u
Xinv0_p codeb0 code0 avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xinv0_n codeb0 code0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xdrv0_p leg0 codeb0 avdd avdd sg13_hv_pmos w=16u l=0.45u as=6.4p ad=6.4p ps=32.8u pd=32.8u
Xdrv0_n leg0 codeb0 avss avss sg13_hv_nmos w=6u l=0.45u as=2.4p ad=2.4p ps=12.8u pd=12.8u

* WIRE ESTIMATES
Cw_vr vr avss 10f
Cw_n0 n0 avss 2f
Cw_n1 n1 avss 2f
Cw_n2 n2 avss 2f
Cw_n3 n3 avss 2f
Cw_n4 n4 avss 2f
Cw_n5 n5 avss 2f
.ends vref_dac
