.subckt ref_delay ref_in ref_out sample istarve osc_en osc_out dvdd dvss

* ISTARVE TERMINATION
Xmd istarve istarve dvss dvss sg13_lv_nmos w=2u l=0.5u ng=2 as=0.34p ad=0.34p ps=3.36u pd=3.36u   ; diode, 0.4 to 0.6 V over the current range

* INPUT SELECT
* osc_en = 0 passes ref_in, osc_en = 1 closes the ring through fbk
Xoi1 osc_enb osc_en dvdd dvdd sg13_lv_pmos w=0.6u l=0.13u as=0.2p ad=0.2p ps=1.88u pd=1.88u
Xoi2 osc_enb osc_en dvss dvss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xna1p sel_ref ref_in dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xna2p sel_ref osc_enb dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xna1n sel_ref ref_in na1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xna2n na1 osc_enb dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb1p sel_osc fbk dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb2p sel_osc osc_en dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb1n sel_osc fbk nb1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnb2n nb1 osc_en dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xnc1p launch sel_ref dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnc2p launch sel_osc dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnc1n launch sel_ref nc1 dvss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnc2n nc1 sel_osc dvss dvss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* STARVED STAGES
* Three starved inverters, each with a ramp MIM and a restoring inverter. Both edges are starved,
* by an nmos and a pmos copy of istarve, so ref_out keeps the reference duty. The delay is split
* over three short ramps, so that every ramp reaches its rail within a half period at 4 ns of delay.
* The starving devices carry 2.5 times istarve. They are 0.5 um long so that istarve and pmirror settle
* within the cycle after each hold, at the cost of more 1/f noise than a 1 um mirror.
Xmc pmirror istarve dvss dvss sg13_lv_nmos w=5u l=0.5u ng=4 as=0.85p ad=0.85p ps=7.72u pd=7.72u   ; x2.5 copy for the pmos side, so pmirror settles within a cycle
Xpd pmirror pmirror dvdd dvdd sg13_lv_pmos w=15u l=0.5u ng=8 as=2.55p ad=2.55p ps=21.75u pd=21.75u    ; x1 to the starving pmos

Xsp1 ramp1 launch head1 dvdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8.68u pd=8.68u
Xsn1 ramp1 launch tail1 dvss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
Xpm1 head1 pmirror dvdd dvdd sg13_lv_pmos w=15u l=0.5u ng=8 as=2.55p ad=2.55p ps=21.75u pd=21.75u
Xsm1 tail1 istarve dvss dvss sg13_lv_nmos w=5u l=0.5u ng=4 as=0.85p ad=0.85p ps=7.72u pd=7.72u
Xcr1 ramp1 dvss cap_cmim w=4.6u l=4.6u                                                          ; 32 fF, 0.7 ns a stage at 40 uA
Xrp1 st1 ramp1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrn1 st1 ramp1 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_ramp1 ramp1 dvss 3f

Xsp2 ramp2 st1 head2 dvdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8.68u pd=8.68u
Xsn2 ramp2 st1 tail2 dvss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
Xpm2 head2 pmirror dvdd dvdd sg13_lv_pmos w=15u l=0.5u ng=8 as=2.55p ad=2.55p ps=21.75u pd=21.75u
Xsm2 tail2 istarve dvss dvss sg13_lv_nmos w=5u l=0.5u ng=4 as=0.85p ad=0.85p ps=7.72u pd=7.72u
Xcr2 ramp2 dvss cap_cmim w=4.6u l=4.6u                                                          ; 32 fF, 0.7 ns a stage at 40 uA
Xrp2 st2 ramp2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrn2 st2 ramp2 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_ramp2 ramp2 dvss 3f

Xsp3 ramp3 st2 head3 dvdd sg13_lv_pmos w=6u l=0.13u ng=2 as=1.02p ad=1.02p ps=8.68u pd=8.68u
Xsn3 ramp3 st2 tail3 dvss sg13_lv_nmos w=4u l=0.13u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u
Xpm3 head3 pmirror dvdd dvdd sg13_lv_pmos w=15u l=0.5u ng=8 as=2.55p ad=2.55p ps=21.75u pd=21.75u
Xsm3 tail3 istarve dvss dvss sg13_lv_nmos w=5u l=0.5u ng=4 as=0.85p ad=0.85p ps=7.72u pd=7.72u
Xcr3 ramp3 dvss cap_cmim w=4.6u l=4.6u                                                          ; 32 fF, 0.7 ns a stage at 40 uA
Xrp3 st3 ramp3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xrn3 st3 ramp3 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cw_ramp3 ramp3 dvss 3f

* OUTPUT
Xr2p fbk st3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr2n fbk st3 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr3p ref_out fbk dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; drives the pfd and the sample chain
Xr3n ref_out fbk dvss dvss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OSCILLATOR OUTPUT
Xoo1p oscn fbk dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo2p oscn osc_en dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo1n oscn fbk oo1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo2n oo1 osc_en dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo3p osc_out oscn dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoo3n osc_out oscn dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SAMPLE PULSE
* sample rises with ref_out and falls when the ramp on rc crosses the inverter threshold. The
* ramp is one rppd and MIM time constant from dvdd, and the reset pmos recharges rc while ref_out
* is low, so the hold instant depends neither on istarve nor on the reference duty.
Xrcp rc ref_out dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; resets rc in 0.3 ns
Xrcn rs ref_out dvss dvss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; well below the resistor
Xrd rc rs dvss rppd w=0.5u l=47.5u b=0                                                      ; 24.7k
Xcd rc dvss cap_cmim w=7.5u l=7.5u                                                              ; 84 fF
Xd1p d1 rc dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd1n d1 rc dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xd2p d2 d1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd2n d2 d1 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xg1p sampleb ref_out dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg2p sampleb d2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg1n sampleb ref_out g1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg2n g1 d2 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg3p sample sampleb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xg3n sample sampleb dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
Cw_launch launch dvss 2f
Cw_ref_out ref_out dvss 5f
Cw_sample sample dvss 5f
Cw_rc rc dvss 2f
Cw_istarve istarve dvss 5f

.ends ref_delay
