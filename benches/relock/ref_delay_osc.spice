* ref_delay closed into its calibration oscillator at two currents

* SUPPLIES
Vdvdd dvdd 0 {dvdd}
Vlow low 0 0
Vhigh high 0 {dvdd}

* OSCILLATOR AT TWO CURRENTS
Isto0 dvdd isto0 18u
Xosc0 low oout0 osmp0 isto0 high ring0 dvdd 0 ref_delay
Xoload0 oout0 osmp0 dvdd 0 pfd_input_load
Isto1 dvdd isto1 22u
Xosc1 low oout1 osmp1 isto1 high ring1 dvdd 0 ref_delay
Xoload1 oout1 osmp1 dvdd 0 pfd_input_load

.options method=trap
.control
tran 50p 21n
let half = 0.5*v(dvdd)[0]

* OSCILLATOR PERIOD, ONE CYCLE AFTER TWO
meas tran p0 trig v(ring0) val=half rise=2 targ v(ring0) val=half rise=3
echo "osc_period_ist18u_s = $&p0"
meas tran p1 trig v(ring1) val=half rise=2 targ v(ring1) val=half rise=3
echo "osc_period_ist22u_s = $&p1"
.endc
.end
