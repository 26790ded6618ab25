.subckt bias avdd avss en ib_ring ib_div2 ib_div23 ib_c2c ib_m2c ib_cp ib_sf

* PTAT CORE
* Equal currents in Q1 and the eight-emitter Q2 put VT ln 8 across Rptat, so 50 uA flows in each branch.
Xm1 vbe1 pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u   ; mirror pair, long for matching
Xm2 pg pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xq1 vbe1 vbe1 avss avss npn13G2 Nx=1                      ; unit emitter, diode
Xq2 pg vbe1 e2 avss npn13G2 Nx=8                        ; emitter ratio 8
Xrptat e2 avss avss rppd w=2u l=8.3u                  ; 1.08 kOhm, 54 mV at 50 uA

* VBE OVER R
* Mf holds the base of Q3 at the Vbe that its 20 uA collector current needs, so Rvbe carries Vbe/R.
Xm3 c3 pg avdd avdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 20 uA PTAT into Q3
Xq3 c3 b3 avss avss npn13G2 Nx=1                        ; unit emitter like Q1
Xmf pc c3 b3 avss sg13_hv_nmos w=4u l=1u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; carries Vbe/R and sits one Vgs above b3, which keeps Q3 out of saturation
Xrvbe b3 avss avss rppd w=1u l=58.0u                  ; 15 kOhm, 50 uA at Vbe
Xmpc pc pc avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u   ; same size as m2, so the shares scale by width
Xccomp c3 avss cap_cmim w=12u l=12u                     ; 0.2 pF keeps the Vbe loop stable

* START-UP
* A small PTAT copy lifts run once the core conducts. Until then start stays high and pulls pg down.
Xmsense run pg avdd avdd sg13_hv_pmos w=4u l=2u as=1.6p ad=1.6p ps=8.8u pd=8.8u   ; 20 uA sense copy, so the kick ends soon after the core conducts
Xmrunld run avdd avss avss sg13_hv_nmos w=0.3u l=20u as=0.12p ad=0.12p ps=1.4u pd=1.4u   ; about 1 uA pull-down
Xminv_p start run avdd avdd sg13_hv_pmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xminv_n start run avss avss sg13_hv_nmos w=0.5u l=1u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xmkick pg start kick avss sg13_hv_nmos w=1.5u l=0.45u as=0.6p ad=0.6p ps=3.8u pd=3.8u   ; pulls the 0.8 pF of gates on pg down within a few ns
Xmkick_en kick en avss avss sg13_hv_nmos w=4u l=0.45u as=1.6p ad=1.6p ps=8.8u pd=8.8u

* ENABLE
Xmoff_pg pg en avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u   ; static switches, small
Xmoff_pc pc en avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xmoff_b3 b3 enb avss avss sg13_hv_nmos w=1u l=0.45u as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xmen_p enb en avdd avdd sg13_hv_pmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u
Xmen_n enb en avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.2p ad=0.2p ps=1.8u pd=1.8u

* PTAT OUTPUTS
Xo_ib_div2 ib_div2 pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u   ; copy of m2, long for the 0.4 to 1.6 V load range
Xo_ib_div23 ib_div23 pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xo_ib_c2c ib_c2c pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u
Xo_ib_m2c ib_m2c pg avdd avdd sg13_hv_pmos w=10u l=2u ng=2 as=4p ad=2p ps=21.6u pd=10.8u

* RESISTOR-REFERENCED OUTPUTS
* The pump and state-feedback currents must not grow with temperature as a PTAT current would,
* and neither must the ring's standing control currents, which would compress its tuning curve
* when hot. PTAT and Vbe/R shares of 0.30 and 0.70 cancel each other's slope, and both shares
* scale as 1/R, so the spread of rppd remains and calibration trims it.
Xo_ib_cp_ptat ib_cp pg avdd avdd sg13_hv_pmos w=3u l=2u as=1.2p ad=1.2p ps=6.8u pd=6.8u   ; width sets the PTAT share
Xo_ib_cp_vbe ib_cp pc avdd avdd sg13_hv_pmos w=7u l=2u as=2.8p ad=2.8p ps=14.8u pd=14.8u
Xo_ib_sf_ptat ib_sf pg avdd avdd sg13_hv_pmos w=3u l=2u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xo_ib_sf_vbe ib_sf pc avdd avdd sg13_hv_pmos w=7u l=2u as=2.8p ad=2.8p ps=14.8u pd=14.8u
Xo_ib_ring_ptat ib_ring pg avdd avdd sg13_hv_pmos w=3u l=2u as=1.2p ad=1.2p ps=6.8u pd=6.8u
Xo_ib_ring_vbe ib_ring pc avdd avdd sg13_hv_pmos w=7u l=2u as=2.8p ad=2.8p ps=14.8u pd=14.8u

* WIRE ESTIMATES
Cw_pg pg avss 30f
Cw_pc pc avss 5f
Cw_vbe1 vbe1 avss 3f
Cw_e2 e2 avss 2f
Cw_c3 c3 avss 2f
Cw_b3 b3 avss 2f
Cw_run run avss 1f
Cw_start start avss 1f
.ends bias
