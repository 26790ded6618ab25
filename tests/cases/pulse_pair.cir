* reference and fb clocks 37 ps apart with a 1 kOhm supply load
vref ref 0 pulse(0 1.2 1n 30p 30p 3.97n 8n)
vfb fb 0 pulse(0 1.2 1.037n 30p 30p 3.97n 8n)
rref ref 0 1k
rfb fb 0 1k
vdd avdd 0 2.5
rload avdd 0 1k
.tran 10p 160n 0 10p
.control
run
write pulse_pair.raw v(ref) v(fb) i(vdd)
.endc
.end
