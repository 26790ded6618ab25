* ref_delay delay against istarve, sample delay and oscillator period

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
Ist1 dvdd ist1 12u
Xdut1 ref_in out1 smp1 ist1 low osc1 dvdd 0 ref_delay
Xload1 out1 smp1 dvdd 0 pfd_input_load
Ist2 dvdd ist2 14u
Xdut2 ref_in out2 smp2 ist2 low osc2 dvdd 0 ref_delay
Xload2 out2 smp2 dvdd 0 pfd_input_load
Ist3 dvdd ist3 16u
Xdut3 ref_in out3 smp3 ist3 low osc3 dvdd 0 ref_delay
Xload3 out3 smp3 dvdd 0 pfd_input_load
Ist4 dvdd ist4 18u
Xdut4 ref_in out4 smp4 ist4 low osc4 dvdd 0 ref_delay
Xload4 out4 smp4 dvdd 0 pfd_input_load
Ist5 dvdd ist5 20u
Xdut5 ref_in out5 smp5 ist5 low osc5 dvdd 0 ref_delay
Xload5 out5 smp5 dvdd 0 pfd_input_load
Ist6 dvdd ist6 22u
Xdut6 ref_in out6 smp6 ist6 low osc6 dvdd 0 ref_delay
Xload6 out6 smp6 dvdd 0 pfd_input_load
Ist7 dvdd ist7 25u
Xdut7 ref_in out7 smp7 ist7 low osc7 dvdd 0 ref_delay
Xload7 out7 smp7 dvdd 0 pfd_input_load
Ist8 dvdd ist8 30u
Xdut8 ref_in out8 smp8 ist8 low osc8 dvdd 0 ref_delay
Xload8 out8 smp8 dvdd 0 pfd_input_load
Ist9 dvdd ist9 35u
Xdut9 ref_in out9 smp9 ist9 low osc9 dvdd 0 ref_delay
Xload9 out9 smp9 dvdd 0 pfd_input_load
Ist10 dvdd ist10 40u
Xdut10 ref_in out10 smp10 ist10 low osc10 dvdd 0 ref_delay
Xload10 out10 smp10 dvdd 0 pfd_input_load
Ist11 dvdd ist11 50u
Xdut11 ref_in out11 smp11 ist11 low osc11 dvdd 0 ref_delay
Xload11 out11 smp11 dvdd 0 pfd_input_load
Ist12 dvdd ist12 60u
Xdut12 ref_in out12 smp12 ist12 low osc12 dvdd 0 ref_delay
Xload12 out12 smp12 dvdd 0 pfd_input_load
Ist13 dvdd ist13 70u
Xdut13 ref_in out13 smp13 ist13 low osc13 dvdd 0 ref_delay
Xload13 out13 smp13 dvdd 0 pfd_input_load

* OSCILLATOR AT TWO CURRENTS
Isto0 dvdd isto0 18u
Xosc0 low oout0 osmp0 isto0 high ring0 dvdd 0 ref_delay
Isto1 dvdd isto1 22u
Xosc1 low oout1 osmp1 isto1 high ring1 dvdd 0 ref_delay


.options method=trap
.control
tran 20p 42n

* DELAY, THIRD REFERENCE EDGE
let half = 0.5*v(dvdd)[0]
meas tran d0 trig v(ref_in) val=half rise=3 targ v(out0) val=half rise=3
echo "delay_ist10u_s = $&d0"
meas tran d1 trig v(ref_in) val=half rise=3 targ v(out1) val=half rise=3
echo "delay_ist12u_s = $&d1"
meas tran d2 trig v(ref_in) val=half rise=3 targ v(out2) val=half rise=3
echo "delay_ist14u_s = $&d2"
meas tran d3 trig v(ref_in) val=half rise=3 targ v(out3) val=half rise=3
echo "delay_ist16u_s = $&d3"
meas tran d4 trig v(ref_in) val=half rise=3 targ v(out4) val=half rise=3
echo "delay_ist18u_s = $&d4"
meas tran d5 trig v(ref_in) val=half rise=3 targ v(out5) val=half rise=3
echo "delay_ist20u_s = $&d5"
meas tran d6 trig v(ref_in) val=half rise=3 targ v(out6) val=half rise=3
echo "delay_ist22u_s = $&d6"
meas tran d7 trig v(ref_in) val=half rise=3 targ v(out7) val=half rise=3
echo "delay_ist25u_s = $&d7"
meas tran d8 trig v(ref_in) val=half rise=3 targ v(out8) val=half rise=3
echo "delay_ist30u_s = $&d8"
meas tran d9 trig v(ref_in) val=half rise=3 targ v(out9) val=half rise=3
echo "delay_ist35u_s = $&d9"
meas tran d10 trig v(ref_in) val=half rise=3 targ v(out10) val=half rise=3
echo "delay_ist40u_s = $&d10"
meas tran d11 trig v(ref_in) val=half rise=3 targ v(out11) val=half rise=3
echo "delay_ist50u_s = $&d11"
meas tran d12 trig v(ref_in) val=half rise=3 targ v(out12) val=half rise=3
echo "delay_ist60u_s = $&d12"
meas tran d13 trig v(ref_in) val=half rise=3 targ v(out13) val=half rise=3
echo "delay_ist70u_s = $&d13"

* SAMPLE EDGES AT THE NOMINAL CURRENT
meas tran srise trig v(out5) val=half rise=3 targ v(smp5) val=half rise=3
meas tran sfall trig v(out5) val=half rise=3 targ v(smp5) val=half fall=3
echo "sample_rise_delay_s = $&srise"
echo "sample_delay_s = $&sfall"

* OSCILLATOR PERIOD
meas tran p0 trig v(ring0) val=half rise=3 targ v(ring0) val=half rise=5
let per0 = p0/2
echo "osc_period_ist18u_s = $&per0"
meas tran p1 trig v(ring1) val=half rise=3 targ v(ring1) val=half rise=5
let per1 = p1/2
echo "osc_period_ist22u_s = $&per1"
.endc
.end
