.subckt tap_buffer in_p in_n out_p out_n ib avdd avss

* BIAS TERMINATION
* The tail is a resistor, so nothing mirrors ib. The diode only ends the bias block's output.
xmref ib ib avss avss sg13_hv_nmos w=4u l=0.9u as=1.6e-12 ad=1.6e-12 ps=8.8e-6 pd=8.8e-6 ; 50 uA, pin near 0.9 V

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
cw6 ib avss 3f

.ends tap_buffer
