* SPUR BENCH, VCTRL RIPPLE IN LOCK
.include header.spice
.include cells.spice
.include assembly.spice

* The ring is its load on vctrl, c_ring, and fb follows ref_in by the lag of zero net charge.
* The filter starts at the lock voltage, and the run lasts until the ripple repeats cycle to cycle.
.param vctrl_lock=1.25 icp=25 vr_code=64 fb_lag=2.2n c_ring=15f
.param fb_lag_odd={fb_lag}
.param period=8n first=1n edge=30p release_cycles=3.5 cycles=16
.param release={first + release_cycles * period}

cring vctrl 0 {c_ring}
.ic v(vctrl)={vctrl_lock} v(vc1)={vctrl_lock}

* Without rshunt the operating point ends in NaN in the bias block's HBTs, as in the relock
* bench's summer decks.
.option method=trap rshunt=1e12 klu
.tran 5p {first + cycles * period} 0 50p
.control
run
set wr_singlescale
set wr_vecnames
wrdata ripple.txt v(vctrl) v(vc1) i(vpump_vctrl) i(vpump_vc1) v(ref_out) v(fb)
quit
.endc
.end
