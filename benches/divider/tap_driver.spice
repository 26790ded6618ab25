.subckt tap_driver in_p in_n out_p out_n avdd avss
* Stands in for tap_buffer 0 with its lane load: a CML pair at 0.8 mA into rppd loads.
Xpair_p out_n in_p tail avss npn13G2 Nx=2
Xpair_n out_p in_n tail avss npn13G2 Nx=2
Itail tail avss 800u
Xrl_p avdd out_p avss rppd w=2u l=3.4u
Xrl_n avdd out_n avss rppd w=2u l=3.4u
Clanes_p out_p avss 40f                                                            ; four lane_buffer inputs and wire
Clanes_n out_n avss 40f
.ends tap_driver
