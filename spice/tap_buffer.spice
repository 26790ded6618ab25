.subckt tap_buffer in_p in_n out_p out_n ib avdd avss

* BIAS
xmref ib ib avss avss sg13_hv_nmos w=4u l=0.9u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6 ; 50 uA PTAT unit, twice minimum length
xmtail tail ib avss avss sg13_hv_nmos w=64u l=0.9u ng=16 as=25.6e-12 ad=25.6e-12 ps=140.8e-6 pd=140.8e-6 ; 16 units, 0.8 mA

* SWITCHING PAIR
xq1 out_n in_p tail avss npn13G2 Nx=1 ; one emitter keeps the ring node load small
xq2 out_p in_n tail avss npn13G2 Nx=1
xrl1 avdd out_p avss rppd w=2u l=3u ; about 420 Ohm, 0.34 V swing at 0.8 mA
xrl2 avdd out_n avss rppd w=2u l=3u

* WIRE ESTIMATES
cw1 in_p avss 3f ; input stub from the ring node
cw2 in_n avss 3f
cw3 out_p avss 15f ; route to four lane buffers and the divider
cw4 out_n avss 15f
cw5 tail avss 2f
cw6 ib avss 3f

.ends tap_buffer
