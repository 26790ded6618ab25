.subckt ref_delay ref_in ref_out sample istarve osc_en osc_out dvdd dvss

* ISTARVE TERMINATION
Xmd istarve istarve dvss dvss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u   ; diode, 0.4 to 0.6 V over the current range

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

* STARVED STAGE
* Both edges of launch are starved, by an nmos and a pmos copy of istarve, so ref_out keeps the
* reference duty over the whole delay range.
Xmc pmirror istarve dvss dvss sg13_lv_nmos w=4u l=1u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u   ; x1 copy for the pmos side
Xpd pmirror pmirror dvdd dvdd sg13_lv_pmos w=12u l=1u ng=4 as=2.04p ad=2.04p ps=15.36u pd=15.36u
Xpm head pmirror dvdd dvdd sg13_lv_pmos w=24u l=1u ng=8 as=4.08p ad=4.08p ps=30.72u pd=30.72u    ; x2, long for low 1/f noise
Xsp ramp launch head dvdd sg13_lv_pmos w=12u l=0.13u ng=4 as=2.04p ad=2.04p ps=15.36u pd=15.36u  ; switch, small drop at 120 uA
Xsn ramp launch tail dvss sg13_lv_nmos w=8u l=0.13u ng=2 as=1.36p ad=1.36p ps=11.36u pd=11.36u   ; switch, small drop at 120 uA
Xsm tail istarve dvss dvss sg13_lv_nmos w=8u l=1u ng=4 as=1.36p ad=1.36p ps=11.36u pd=11.36u     ; x2, long for low 1/f noise
Xcr ramp dvss cap_cmim w=9.8u l=9.8u                                                           ; 144 fF sets the 2.2 ns ramp at 40 uA

* RESTORE
Xr1p rampb ramp dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr1n rampb ramp dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr2p fbk rampb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xr2n fbk rampb dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xr3p ref_out fbk dvdd dvdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u       ; drives the pfd and the sample chain
Xr3n ref_out fbk dvss dvss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OSCILLATOR OUTPUT
Xoo1p oscn fbk dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo2p oscn osc_en dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo1n oscn fbk oo1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo2n oo1 osc_en dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xoo3p osc_out oscn dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xoo3n osc_out oscn dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SAMPLE DELAY
* Fixed RC delays in rppd and MIM, so the hold instant does not move with istarve or the duty.
* sample rises about 1.5 ns after ref_out and falls 2.5 ns after it. The falling edge is the hold instant.
Xd0p d0 ref_out dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd0n d0 ref_out dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrd1 d0 rc1 dvss rppd w=0.5u l=36u b=0                                                         ; 19k
Xcd1 rc1 dvss cap_cmim w=7.5u l=7.5u                                                            ; 84 fF
Xd1p d1 rc1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd1n d1 rc1 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrd2 d1 rc2 dvss rppd w=0.5u l=26u b=0                                                         ; 14k
Xcd2 rc2 dvss cap_cmim w=7.5u l=7.5u
Xd2p d2 rc2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xd2n d2 rc2 dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* SAMPLE PULSE
* d1 is ref_out delayed, d2 its inverse delayed further
Xg1p sampleb d1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg2p sampleb d2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg1n sampleb d1 g1 dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg2n g1 d2 dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xg3p sample sampleb dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xg3n sample sampleb dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRE ESTIMATES
Cw_launch launch dvss 2f
Cw_ramp ramp dvss 3f
Cw_ref_out ref_out dvss 5f
Cw_sample sample dvss 5f
Cw_istarve istarve dvss 5f

.ends ref_delay
