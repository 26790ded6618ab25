.subckt tspc_div23 clk p mod_in mod_out out dvdd dvss

* The TSPC stages hold their state on node charge, so the cell must be clocked continuously.

* PROGRAM INPUT
Xpinv_p pbar p dvdd dvdd sg13_lv_pmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u
Xpinv_n pbar p dvss dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* PRESCALER FLOP A
* First stage computes A or (M and p), so A is held one extra cycle when M and p are both high.
Xa1_pa  a_up   abar  dvdd  dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xa1_pm  a_mp   mbar  dvdd  dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xa1_pp  a_up   pbar  a_mp  dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u
Xa1_pc  a_n1   clk   a_up  dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u     ; three in series at most, so twice the nmos width
Xa1_na  a_n1   abar  a_dn  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xa1_nm  a_dn   mbar  dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xa1_np  a_dn   pbar  dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Xa2_pc  a_n2   clk   dvdd  dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xa2_nd  a_n2   a_n1  a_x2  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xa2_nc  a_x2   clk   dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Xa3_pd  abar   a_n2  dvdd  dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xa3_nc  abar   clk   a_x3  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xa3_nd  a_x3   a_n2  dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Xainv_p a      abar  dvdd  dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xainv_n a      abar  dvss  dvss sg13_lv_nmos w=0.5u l=0.13u as=0.15p ad=0.15p ps=1.6u pd=1.6u

* MODULUS FLOP M
* First stage is a NAND of A and mod_in, so M is A and mod_in one clock later.
Xm1_pa  m_up   a      dvdd  dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm1_pm  m_up   mod_in dvdd  dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm1_pc  m_n1   clk    m_up  dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xm1_na  m_n1   a      m_dn  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm1_nm  m_dn   mod_in dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Xm2_pc  m_n2   clk   dvdd  dvdd sg13_lv_pmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm2_nd  m_n2   m_n1  m_x2  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm2_nc  m_x2   clk   dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

Xm3_pd  mbar   m_n2  dvdd  dvdd sg13_lv_pmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u
Xm3_nc  mbar   clk   m_x3  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xm3_nd  m_x3   m_n2  dvss  dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u

* OUTPUTS
* out is the complement of A, so the next cell is clocked as A falls and mod_in arrives a whole period before it is sampled.
Xminv_p mod_out mbar dvdd dvdd sg13_lv_pmos w=2u l=0.13u as=0.6p ad=0.6p ps=4.6u pd=4.6u      ; drives cmos_to_cml or the previous cell
Xminv_n mod_out mbar dvss dvss sg13_lv_nmos w=1u l=0.13u as=0.3p ad=0.3p ps=2.6u pd=2.6u
Xoinv_p out     a    dvdd dvdd sg13_lv_pmos w=3u l=0.13u as=0.9p ad=0.9p ps=6.6u pd=6.6u      ; drives the next cell clock or fb
Xoinv_n out     a    dvss dvss sg13_lv_nmos w=1.5u l=0.13u as=0.45p ad=0.45p ps=3.6u pd=3.6u

* WIRE ESTIMATES
Cw_clk  clk     dvss 3f
Cw_a_n1 a_n1    dvss 1f
Cw_a_n2 a_n2    dvss 1f
Cw_abar abar    dvss 1.5f
Cw_a    a       dvss 1.5f
Cw_m_n1 m_n1    dvss 1f
Cw_m_n2 m_n2    dvss 1f
Cw_mbar mbar    dvss 1.5f
Cw_mod  mod_out dvss 3f
Cw_out  out     dvss 3f
.ends tspc_div23
