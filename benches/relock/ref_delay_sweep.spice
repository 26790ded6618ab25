* ref_delay delay against istarve and sample delay

* SUPPLIES AND REFERENCE
Vdvdd dvdd 0 {dvdd}
Vlow low 0 0
Vhigh high 0 {dvdd}
* 125 MHz CMOS reference through 50 Ohm with 50 ps edges
Vref ref_src 0 pulse(0 {dvdd} 1n 50p 50p 3.95n 8n)
Rref ref_src ref_in 50

* DELAY AGAINST ISTARVE
Ist0 dvdd ist0 10u
Xdut0 ref_in out0 smp0 ist0 low osc0 dvdd 0 ref_delay
Xload0 out0 smp0 dvdd 0 pfd_input_load
Ist1 dvdd ist1 14u
Xdut1 ref_in out1 smp1 ist1 low osc1 dvdd 0 ref_delay
Xload1 out1 smp1 dvdd 0 pfd_input_load
Ist2 dvdd ist2 18u
Xdut2 ref_in out2 smp2 ist2 low osc2 dvdd 0 ref_delay
Xload2 out2 smp2 dvdd 0 pfd_input_load
Ist3 dvdd ist3 22u
Xdut3 ref_in out3 smp3 ist3 low osc3 dvdd 0 ref_delay
Xload3 out3 smp3 dvdd 0 pfd_input_load
Ist4 dvdd ist4 50u
Xdut4 ref_in out4 smp4 ist4 low osc4 dvdd 0 ref_delay
Xload4 out4 smp4 dvdd 0 pfd_input_load

.options method=trap
.control
tran 50p 21n

* DELAY, SECOND REFERENCE EDGE
let half = 0.5*v(dvdd)[0]
meas tran d0 trig v(ref_in) val=half rise=2 targ v(out0) val=half rise=2
echo "delay_ist10u_s = $&d0"
meas tran d1 trig v(ref_in) val=half rise=2 targ v(out1) val=half rise=2
echo "delay_ist14u_s = $&d1"
meas tran d2 trig v(ref_in) val=half rise=2 targ v(out2) val=half rise=2
echo "delay_ist18u_s = $&d2"
meas tran d3 trig v(ref_in) val=half rise=2 targ v(out3) val=half rise=2
echo "delay_ist22u_s = $&d3"
meas tran d4 trig v(ref_in) val=half rise=2 targ v(out4) val=half rise=2
echo "delay_ist50u_s = $&d4"

* SAMPLE EDGES AT 18 UA
meas tran srise trig v(out2) val=half rise=2 targ v(smp2) val=half rise=2
meas tran sfall trig v(out2) val=half rise=2 targ v(smp2) val=half fall=2
echo "sample_rise_delay_s = $&srise"
echo "sample_delay_s = $&sfall"
.endc
.end
