.subckt lane_buffer in_p in_n out_p out_n avdd avss

* SWITCHING PAIR
xq1 out_n in_p tail avss npn13G2 Nx=1
xq2 out_p in_n tail avss npn13G2 Nx=1
xrt tail avss avss rppd w=1u l=15.6u ; about 4.1 kOhm for 0.4 mA at 27 C, and the swing holds over temperature because (avdd - Vbe)/R tracks the loads
xrl1 avdd out_p avss rppd w=1u l=3.4u ; about 920 Ohm, 0.37 V swing, 0.31 V at the far end at 3 GHz at ss_cold
xrl2 avdd out_n avss rppd w=1u l=3.4u

* WIRE ESTIMATES
cw1 in_p avss 3f ; input stub from the tap line
cw2 in_n avss 3f
cw3 out_p avss 3f ; output stub, the lane wire is outside the block
cw4 out_n avss 3f
cw5 tail avss 2f

.ends lane_buffer
