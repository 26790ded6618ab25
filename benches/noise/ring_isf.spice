* RING IMPULSE SENSITIVITY, CHARGE KICKS INTO PH0
.include header.spice
.include cells.spice

* The lock band and control voltage, the expected period, and a kick of q_kick every
* spacing_cycles. With 2.35 cycles twenty kicks land on twenty phases a twentieth apart.
.param vctrl_lock=1.25 band=7 period=400p q_kick=2f kicks=20 steps=100 spacing_cycles=2.35
.param spacing={spacing_cycles * period} first_kick=1.5n kick_edge=5p kick_top=1p
.param stop={first_kick + kicks * spacing}
.param step={period / steps}

* SUPPLIES AND CONTROLS
* cells.spice holds the ring, its loads and the lane load fixture, with the loaded ring of the ring
* bench, which every run folder carries beside this deck.
vring vring 0 {vdd}
vtap vtap 0 {vdd}
vlanebuf vlanebuf 0 {vdd}
vdiv vdiv 0 {vdd}
vbias vbias 0 {vdd}
vlane vlane 0 {vdd}
vctl vctrl 0 {vctrl_lock}
vband0 band0 0 {vdd * (band - 2 * floor(band / 2))}
vband1 band1 0 {vdd * (floor(band / 2) - 2 * floor(band / 4))}
vband2 band2 0 {vdd * (floor(band / 4) - 2 * floor(band / 8))}
vband3 band3 0 {vdd * floor(band / 8)}

* START AND KICKS
* The start pulse tips the ring off its balanced operating point. Each kick is a trapezoid with
* kick_edge ramps and a kick_top top, so it carries q_kick. A zero top would make ngspice use its
* default pulse width, the whole run.
istart ph4 ph0 pulse(0 300u 20p 10p 10p 40p 1)
ikick 0 ph0 pulse(0 {q_kick / (kick_edge + kick_top)} {first_kick} {kick_edge} {kick_edge} {kick_top} {spacing})

.option method=trap
.save v(ph0) v(ph4)
.tran {step} {stop} 0 {step}
.control
run
set wr_singlescale
set wr_vecnames
wrdata isf.txt v(ph0) v(ph4)
quit
.endc
.end
