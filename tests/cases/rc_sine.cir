* rc low-pass driven by a 100 MHz sine
vin in 0 sin(0 1 100meg)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 30n 0 0.1n
.control
run
set wr_vecnames
set wr_singlescale
wrdata rc_named.txt v(in) v(out) i(vin)
unset wr_vecnames
wrdata rc_plain.txt v(in) v(out) i(vin)
unset wr_singlescale
set wr_vecnames
wrdata rc_paired.txt v(in) v(out)
set filetype=binary
write rc_binary.raw v(in) v(out) i(vin)
set filetype=ascii
write rc_ascii.raw v(in) v(out) i(vin)
set filetype=binary
op
write rc_two.raw
set appendwrite
setplot tran1
write rc_two.raw v(in) v(out)
.endc
.end
