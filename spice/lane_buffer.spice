.subckt lane_buffer in_p in_n out_p out_n ib avdd avss

* BIAS
xmref ib ib avss avss sg13_hv_nmos w=4u l=0.9u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6 ; 50 uA PTAT unit, twice minimum length
xmtail tail ib avss avss sg13_hv_nmos w=32u l=0.9u ng=8 as=12.8e-12 ad=12.8e-12 ps=70.4e-6 pd=70.4e-6 ; 8 units, 0.4 mA

* SWITCHING PAIR
xq1 out_n in_p tail avss npn13G2 Nx=1
xq2 out_p in_n tail avss npn13G2 Nx=1
xrl1 avdd out_p avss rppd w=1u l=3.9u ; about 1.05 kOhm, 0.42 V swing at 0.4 mA so that 0.3 V survives -40 C
xrl2 avdd out_n avss rppd w=1u l=3.9u

* WIRE ESTIMATES
cw1 in_p avss 3f ; input stub from the tap line
cw2 in_n avss 3f
cw3 out_p avss 3f ; output stub, the lane wire is outside the block
cw4 out_n avss 3f
cw5 tail avss 2f
cw6 ib avss 3f

.ends lane_buffer
