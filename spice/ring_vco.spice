.subckt ring_vco avdd avss vctrl band3 band2 band1 band0 ib ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7

* STANDING CURRENTS
* Small fixed currents from ib keep both control mirrors conducting at the ends of the vctrl range.
* A mirror that turns off recovers only at its diode's weak-inversion rate, which takes nanoseconds.
xmref ib ib avss avss sg13_hv_nmos w=4u l=0.9u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6 ; 50 uA from the bias block
xmst itp ib avss avss sg13_hv_nmos w=0.6u l=0.9u as=0.24e-12 ad=0.24e-12 ps=2.0e-6 pd=2.0e-6 ; about 10 uA through the track fold
xmsl isl ib avss avss sg13_hv_nmos w=0.35u l=0.9u as=0.14e-12 ad=0.14e-12 ps=1.5e-6 pd=1.5e-6 ; about 5 uA for the latch mirror
xmsd isl isl avdd avdd sg13_hv_pmos w=2u l=0.9u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6
xmsq ilat isl avdd avdd sg13_hv_pmos w=2u l=0.9u as=0.8e-12 ad=0.8e-12 ps=4.8e-6 pd=4.8e-6

* LATCH CONTROL, FALLS WITH VCTRL
xrp avdd sp avss rppd w=1u l=9u ; degeneration, about 2.4 kOhm, latch current falls to the standing current near vctrl = 1.9 V
xmp ilat vctrl sp avdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.8e-12 ad=1.2e-12 ps=7.8e-6 pd=3.4e-6 ; short, so that it carries the whole latch current on a small gate
xmld ilat ilat avss avss sg13_hv_nmos w=3u l=0.45u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6 ; unity mirror, the reference gm sets the control pole

* TRACK CONTROL, RISES WITH VCTRL
xrn sn avss avss rppd w=1u l=34u ; degeneration, about 8.9 kOhm, track current starts near vctrl = 0.6 V
xmn itp vctrl sn avss sg13_hv_nmos w=4u l=0.45u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6 ; small gate keeps vctrl light
xmtp itp itp avdd avdd sg13_hv_pmos w=6u l=0.4u ng=2 as=1.8e-12 ad=1.2e-12 ps=7.8e-6 pd=3.4e-6 ; fold up to the nmos side, wide for xmn's drain headroom at 2.0 V
xmtq itn itp avdd avdd sg13_hv_pmos w=12u l=0.4u ng=4 as=3.0e-12 ad=2.4e-12 ps=13.0e-6 pd=6.8e-6 ; gain of 2 in the fold
xmtd itn itn avss avss sg13_hv_nmos w=2.5u l=0.45u as=1.0e-12 ad=1.0e-12 ps=5.8e-6 pd=5.8e-6 ; unity mirror into the track tails
cw_ctl1 ilat avss 5f ; wire estimate, bias line to four stages
cw_ctl2 itn avss 5f ; wire estimate, bias line to four stages
cw_ctl3 ib avss 5f ; wire estimate, line from the bias block
cw_ctl4 vctrl avss 3f ; wire estimate, control line to the two gates
cw_ctl5 itp avss 2f ; wire estimate

* STAGE 0
xrl0p avdd ph0 avss rppd w=2u l=3u ; load, swing is tail current times R
xrl0n avdd ph4 avss rppd w=2u l=3u
xqt0p ph4 ph7 et0 avss npn13G2 Nx=1 ; track pair
xqt0n ph0 ph3 et0 avss npn13G2 Nx=1
xql0p ph4 ph0 el0 avss npn13G2 Nx=1 ; latch pair, slows the stage as vctrl falls
xql0n ph0 ph4 el0 avss npn13G2 Nx=1
xrtf0 et0 avss avss rppd w=2u l=15.5u ; fixed track tail, about 2.05 kOhm, (avdd - Vbe)/R holds the swing over temperature
xmta0 et0 itn avss avss sg13_hv_nmos w=2.5u l=0.45u as=1.0e-12 ad=1.0e-12 ps=5.8e-6 pd=5.8e-6 ; track current added by vctrl
xmlt0 el0 ilat avss avss sg13_hv_nmos w=3u l=0.45u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6 ; latch tail
cw0p ph0 avss 14f ; wire estimate, stage wiring, route to the bank, tap stub and MIM top plates
cw0n ph4 avss 14f
cwe0 et0 avss 2f ; wire estimate
cwl0 el0 avss 2f ; wire estimate

* STAGE 1
xrl1p avdd ph1 avss rppd w=2u l=3u ; load, swing is tail current times R
xrl1n avdd ph5 avss rppd w=2u l=3u
xqt1p ph5 ph0 et1 avss npn13G2 Nx=1 ; track pair
xqt1n ph1 ph4 et1 avss npn13G2 Nx=1
xql1p ph5 ph1 el1 avss npn13G2 Nx=1 ; latch pair, slows the stage as vctrl falls
xql1n ph1 ph5 el1 avss npn13G2 Nx=1
xrtf1 et1 avss avss rppd w=2u l=15.5u ; fixed track tail
xmta1 et1 itn avss avss sg13_hv_nmos w=2.5u l=0.45u as=1.0e-12 ad=1.0e-12 ps=5.8e-6 pd=5.8e-6
xmlt1 el1 ilat avss avss sg13_hv_nmos w=3u l=0.45u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6
cw1p ph1 avss 14f ; wire estimate, as stage 0
cw1n ph5 avss 14f
cwe1 et1 avss 2f ; wire estimate
cwl1 el1 avss 2f ; wire estimate

* STAGE 2
xrl2p avdd ph2 avss rppd w=2u l=3u ; load, swing is tail current times R
xrl2n avdd ph6 avss rppd w=2u l=3u
xqt2p ph6 ph1 et2 avss npn13G2 Nx=1 ; track pair
xqt2n ph2 ph5 et2 avss npn13G2 Nx=1
xql2p ph6 ph2 el2 avss npn13G2 Nx=1 ; latch pair, slows the stage as vctrl falls
xql2n ph2 ph6 el2 avss npn13G2 Nx=1
xrtf2 et2 avss avss rppd w=2u l=15.5u ; fixed track tail
xmta2 et2 itn avss avss sg13_hv_nmos w=2.5u l=0.45u as=1.0e-12 ad=1.0e-12 ps=5.8e-6 pd=5.8e-6
xmlt2 el2 ilat avss avss sg13_hv_nmos w=3u l=0.45u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6
cw2p ph2 avss 14f ; wire estimate, as stage 0
cw2n ph6 avss 14f
cwe2 et2 avss 2f ; wire estimate
cwl2 el2 avss 2f ; wire estimate

* STAGE 3
xrl3p avdd ph3 avss rppd w=2u l=3u ; load, swing is tail current times R
xrl3n avdd ph7 avss rppd w=2u l=3u
xqt3p ph7 ph2 et3 avss npn13G2 Nx=1 ; track pair
xqt3n ph3 ph6 et3 avss npn13G2 Nx=1
xql3p ph7 ph3 el3 avss npn13G2 Nx=1 ; latch pair, slows the stage as vctrl falls
xql3n ph3 ph7 el3 avss npn13G2 Nx=1
xrtf3 et3 avss avss rppd w=2u l=15.5u ; fixed track tail
xmta3 et3 itn avss avss sg13_hv_nmos w=2.5u l=0.45u as=1.0e-12 ad=1.0e-12 ps=5.8e-6 pd=5.8e-6
xmlt3 el3 ilat avss avss sg13_hv_nmos w=3u l=0.45u as=1.2e-12 ad=1.2e-12 ps=6.8e-6 pd=6.8e-6
cw3p ph3 avss 14f ; wire estimate, as stage 0
cw3n ph7 avss 14f
cwe3 et3 avss 2f ; wire estimate
cwl3 el3 avss 2f ; wire estimate

* BAND DECODE
* A low band code switches capacitance in, so band 15 is the fastest band.
xbi0p bandb0 band0 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6 ; static gate drive
xbi0n bandb0 band0 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
cwb0 bandb0 avss 4f ; wire estimate, gate line along eight nodes
xbi1p bandb1 band1 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
xbi1n bandb1 band1 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
cwb1 bandb1 avss 6f
xbi2p bandb2 band2 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
xbi2n bandb2 band2 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
cwb2 bandb2 avss 10f
xbi3p bandb3 band3 avdd avdd sg13_hv_pmos w=1u l=0.4u as=0.4e-12 ad=0.4e-12 ps=2.8e-6 pd=2.8e-6
xbi3n bandb3 band3 avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2e-12 ad=0.2e-12 ps=1.8e-6 pd=1.8e-6
cwb3 bandb3 avss 18f

* FIXED CAPACITANCE
xcf0 ph0 avss cap_cmim w=3.65u l=3.65u ; 20 fF reserve, trimmed in layout by what extraction adds
xcf1 ph1 avss cap_cmim w=3.65u l=3.65u
xcf2 ph2 avss cap_cmim w=3.65u l=3.65u
xcf3 ph3 avss cap_cmim w=3.65u l=3.65u
xcf4 ph4 avss cap_cmim w=3.65u l=3.65u
xcf5 ph5 avss cap_cmim w=3.65u l=3.65u
xcf6 ph6 avss cap_cmim w=3.65u l=3.65u
xcf7 ph7 avss cap_cmim w=3.65u l=3.65u

* BAND BANK
xcb0_0 ph0 x0_0 cap_cmim w=2.7u l=2.6u ; 11 fF unit, binary weights by length
xsb0_0 x0_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6 ; minimum length, about 700 Ohm against 4.8 kOhm of the unit at 3 GHz
xcb0_1 ph0 x0_1 cap_cmim w=2.7u l=5.2u
xsb0_1 x0_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb0_2 ph0 x0_2 cap_cmim w=2.7u l=10.4u
xsb0_2 x0_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb0_3 ph0 x0_3 cap_cmim w=2.7u l=20.8u
xsb0_3 x0_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb1_0 ph1 x1_0 cap_cmim w=2.7u l=2.6u
xsb1_0 x1_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb1_1 ph1 x1_1 cap_cmim w=2.7u l=5.2u
xsb1_1 x1_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb1_2 ph1 x1_2 cap_cmim w=2.7u l=10.4u
xsb1_2 x1_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb1_3 ph1 x1_3 cap_cmim w=2.7u l=20.8u
xsb1_3 x1_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb2_0 ph2 x2_0 cap_cmim w=2.7u l=2.6u
xsb2_0 x2_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb2_1 ph2 x2_1 cap_cmim w=2.7u l=5.2u
xsb2_1 x2_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb2_2 ph2 x2_2 cap_cmim w=2.7u l=10.4u
xsb2_2 x2_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb2_3 ph2 x2_3 cap_cmim w=2.7u l=20.8u
xsb2_3 x2_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb3_0 ph3 x3_0 cap_cmim w=2.7u l=2.6u
xsb3_0 x3_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb3_1 ph3 x3_1 cap_cmim w=2.7u l=5.2u
xsb3_1 x3_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb3_2 ph3 x3_2 cap_cmim w=2.7u l=10.4u
xsb3_2 x3_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb3_3 ph3 x3_3 cap_cmim w=2.7u l=20.8u
xsb3_3 x3_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb4_0 ph4 x4_0 cap_cmim w=2.7u l=2.6u
xsb4_0 x4_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb4_1 ph4 x4_1 cap_cmim w=2.7u l=5.2u
xsb4_1 x4_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb4_2 ph4 x4_2 cap_cmim w=2.7u l=10.4u
xsb4_2 x4_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb4_3 ph4 x4_3 cap_cmim w=2.7u l=20.8u
xsb4_3 x4_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb5_0 ph5 x5_0 cap_cmim w=2.7u l=2.6u
xsb5_0 x5_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb5_1 ph5 x5_1 cap_cmim w=2.7u l=5.2u
xsb5_1 x5_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb5_2 ph5 x5_2 cap_cmim w=2.7u l=10.4u
xsb5_2 x5_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb5_3 ph5 x5_3 cap_cmim w=2.7u l=20.8u
xsb5_3 x5_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb6_0 ph6 x6_0 cap_cmim w=2.7u l=2.6u
xsb6_0 x6_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb6_1 ph6 x6_1 cap_cmim w=2.7u l=5.2u
xsb6_1 x6_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb6_2 ph6 x6_2 cap_cmim w=2.7u l=10.4u
xsb6_2 x6_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb6_3 ph6 x6_3 cap_cmim w=2.7u l=20.8u
xsb6_3 x6_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6
xcb7_0 ph7 x7_0 cap_cmim w=2.7u l=2.6u
xsb7_0 x7_0 bandb0 avss avss sg13_hv_nmos w=3u l=0.45u ng=1 as=1.20e-12 ad=1.20e-12 ps=6.80e-6 pd=6.80e-6
xcb7_1 ph7 x7_1 cap_cmim w=2.7u l=5.2u
xsb7_1 x7_1 bandb1 avss avss sg13_hv_nmos w=6u l=0.45u ng=2 as=2.40e-12 ad=2.40e-12 ps=13.60e-6 pd=13.60e-6
xcb7_2 ph7 x7_2 cap_cmim w=2.7u l=10.4u
xsb7_2 x7_2 bandb2 avss avss sg13_hv_nmos w=12u l=0.45u ng=4 as=4.80e-12 ad=4.80e-12 ps=27.20e-6 pd=27.20e-6
xcb7_3 ph7 x7_3 cap_cmim w=2.7u l=20.8u
xsb7_3 x7_3 bandb3 avss avss sg13_hv_nmos w=24u l=0.45u ng=8 as=9.60e-12 ad=9.60e-12 ps=54.40e-6 pd=54.40e-6

* BANK WIRING
* The kit's cap_cmim carries no plate parasitics. Each bottom plate with its switch drain gets an estimate.
cwx0_0 x0_0 avss 1f
cwx0_1 x0_1 avss 1f
cwx0_2 x0_2 avss 1.5f
cwx0_3 x0_3 avss 2f
cwx1_0 x1_0 avss 1f
cwx1_1 x1_1 avss 1f
cwx1_2 x1_2 avss 1.5f
cwx1_3 x1_3 avss 2f
cwx2_0 x2_0 avss 1f
cwx2_1 x2_1 avss 1f
cwx2_2 x2_2 avss 1.5f
cwx2_3 x2_3 avss 2f
cwx3_0 x3_0 avss 1f
cwx3_1 x3_1 avss 1f
cwx3_2 x3_2 avss 1.5f
cwx3_3 x3_3 avss 2f
cwx4_0 x4_0 avss 1f
cwx4_1 x4_1 avss 1f
cwx4_2 x4_2 avss 1.5f
cwx4_3 x4_3 avss 2f
cwx5_0 x5_0 avss 1f
cwx5_1 x5_1 avss 1f
cwx5_2 x5_2 avss 1.5f
cwx5_3 x5_3 avss 2f
cwx6_0 x6_0 avss 1f
cwx6_1 x6_1 avss 1f
cwx6_2 x6_2 avss 1.5f
cwx6_3 x6_3 avss 2f
cwx7_0 x7_0 avss 1f
cwx7_1 x7_1 avss 1f
cwx7_2 x7_2 avss 1.5f
cwx7_3 x7_3 avss 2f

.ends ring_vco
