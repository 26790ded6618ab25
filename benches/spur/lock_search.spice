* SPUR BENCH, NET CHARGE PER CYCLE WITH VCTRL HELD
.include header.spice
.include cells.spice
.include assembly.spice

* fb follows ref_in by fb_lag and fb_lag_odd in turn. Both filter nodes are held, and the holding
* sources' current over a cycle is the net charge that the loop would put on the filter. The lag
* where it is zero is the lock condition. vc1 must be held too, because the pump also moves charge
* into it in lock, which C1 would otherwise keep for many cycles. With both held every cycle starts
* from the same state.
.param vctrl_lock=1.25 icp=25 vr_code=64 fb_lag=2.15n fb_lag_odd=2.25n
.param period=8n first=1n edge=30p release_cycles=3.5 cycles=6.2
.param release={first + release_cycles * period}

vhold vctrl 0 {vctrl_lock}
vhold1 vc1 0 {vctrl_lock}

* Without rshunt the operating point ends in NaN in the bias block's HBTs, as in the relock
* bench's summer decks.
.option method=trap rshunt=1e12 klu
.tran 5p {first + cycles * period} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata search.txt i(vhold) i(vhold1) i(vpump_vctrl) i(vpump_vc1) v(ref_out) v(fb)
quit
.endc
.end
