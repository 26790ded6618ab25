* RING NOISE CURRENTS AT THE BALANCED OPERATING POINT
.include header.spice
.include cells.spice

.param vctrl_lock=1.25 band=7

* SUPPLIES AND CONTROLS
vring vring 0 {vdd}
vtap vtap 0 {vdd}
vlanebuf vlanebuf 0 {vdd}
vdiv vdiv 0 {vdd}
vbias vbias 0 {vdd}
vlane vlane 0 {vdd}
vctl vctrl 0 dc {vctrl_lock} ac 1
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vband3 band3 0 {vdd * floor(band / 8)}

* HELD OUTPUTS
* Each output is held at its operating point for AC by 1 F, so the current through its sense source
* is the node's short-circuit noise current from every device around it. The ring's own loop is
* then open and its gain cannot shape the noise. The h sources give the current difference of
* stage 0's outputs, their sum, and the sum over all eight outputs, in V per A.
chold0 ph0 s0 1
chold1 ph1 s1 1
chold2 ph2 s2 1
chold3 ph3 s3 1
chold4 ph4 s4 1
chold5 ph5 s5 1
chold6 ph6 s6 1
chold7 ph7 s7 1
vsense0 s0 0 0
vsense1 s1 0 0
vsense2 s2 0 0
vsense3 s3 0 0
vsense4 s4 0 0
vsense5 s5 0 0
vsense6 s6 0 0
vsense7 s7 0 0
hdiff0 d1 0 vsense0 1
hdiff4 ndiff d1 vsense4 -1
hcom0 c1 0 vsense0 1
hcom4 ncom c1 vsense4 1
hsum0 t1 0 vsense0 1
hsum1 t2 t1 vsense1 1
hsum2 t3 t2 vsense2 1
hsum3 t4 t3 vsense3 1
hsum4 t5 t4 vsense4 1
hsum5 t6 t5 vsense5 1
hsum6 t7 t6 vsense6 1
hsum7 nsum t7 vsense7 1

* The control path's own noise is read apart, referred to vctrl from the track and latch mirror
* gates, which set every stage's tail current together.
.control
set wr_singlescale
set wr_vecnames
op
print v(ph0) v(ph4) v(ph1)
noise v(ndiff) vctl dec 10 1k 20g
setplot noise1
wrdata noise_diff.txt onoise_spectrum
setplot const
noise v(ncom) vctl dec 10 1k 20g
setplot noise3
wrdata noise_common.txt onoise_spectrum
setplot const
noise v(nsum) vctl dec 10 1k 20g
setplot noise5
wrdata noise_sum.txt onoise_spectrum
setplot const
noise v(xring.itn) vctl dec 10 1k 20g
setplot noise7
wrdata noise_track.txt inoise_spectrum
setplot const
noise v(xring.ilat) vctl dec 10 1k 20g
setplot noise9
wrdata noise_latch.txt inoise_spectrum
quit
.endc
.end
