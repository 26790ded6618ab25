.subckt tap_buffer in_p in_n out_p out_n avdd avss

* SWITCHING PAIR
xq1 out_n in_p tail avss npn13G2 Nx=1 ; one emitter keeps the ring node load small
xq2 out_p in_n tail avss npn13G2 Nx=1
xrt tail avss avss rppd w=2u l=15u ; about 2 kOhm for 0.8 mA at 27 C, and the swing holds over temperature because (avdd - Vbe)/R tracks the loads
xrl1 avdd out_p avss rppd w=2u l=3u ; about 420 Ohm, 0.33 V swing
xrl2 avdd out_n avss rppd w=2u l=3u

* WIRE ESTIMATES
cw1 in_p avss 3f ; input stub from the ring node
cw2 in_n avss 3f
cw3 out_p avss 15f ; route to four lane buffers and the divider
cw4 out_n avss 15f
cw5 tail avss 2f

.ends tap_buffer
