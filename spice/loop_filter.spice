.subckt loop_filter vctrl vc1 vr gear preset avdd avss

* RESISTORS
* R1 = 33.6k at 260 Ohm/sq, split 7.8k and 25.8k at the tap. The closed gear switch shunts R1b,
* which leaves 8.8k (R1/3.8) at tt and 1.25 V, R1/3.4 at ss_hot and R1/4.0 at ff_cold. At tt the
* gear runs from 8.2k at 0.5 V to 9.3k at 2.0 V.
Xr1a vctrl tap avss rppd w=1u l=30.1u b=0    ; 7.8k
Xr1b tap vc1 avss rppd w=1u l=100.2u b=0   ; 25.8k, so R1 = 33.6k with the gear open

* CAPACITORS
Xc1 vc1 avss cap_cmim w=44.2u l=44.2u      ; 3.0 pF with the preset driver's 50 fF
Xc2 vctrl avss cap_cmim w=9.1u l=9.1u      ; 0.13 pF device, the rest of C2 is parasitic

* GEAR SWITCH
* The gear switch spans R1b from the tap to vc1. With the slow gate edge its channel empties
* into C1 while it still conducts, so the vc1 side carries the half-size dummy units and the tap
* side carries only small trim dummies. The trim sizes null the charge through R1a into vctrl
* over the 0.5 to 2.0 V range.
Xgn tap gn vc1 avss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; with Xgp 1.05k at tt and 2.4k at ss_hot at 1.25 V, narrow enough to keep the charge under 1 fC at the crossings
Xgp tap gp vc1 avdd sg13_hv_pmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; equal overlap to the nmos, so the gate kicks cancel
Xdn1 vc1 gp vc1 avss sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; half-size dummy unit
Xdn2 vc1 gp vc1 avss sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u     ; quarter unit, nulls the nmos charge at 0.5 V
Xdp1 vc1 gn vc1 avdd sg13_hv_pmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u       ; half-size dummy unit
Xdt1 tap gp tap avss sg13_hv_nmos w=1.05u l=0.45u as=0.36p ad=0.36p ps=3.0u pd=3.0u      ; tap trim
Xdt2 tap gn tap avdd sg13_hv_pmos w=2.1u l=0.45u as=0.71p ad=0.71p ps=4.88u pd=4.88u     ; tap trim

* GEAR EDGE SHAPING
* Starved inverters give both gates a ramp of some tens of ns, so the channel empties into vc1
* while it still conducts.
Xib1 gearb gear avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xib2 gearb gear avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xsn1 gn gearb avdd avdd sg13_hv_pmos w=0.3u l=12u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; about 1 uA pull-up
Xsn2 gn gearb avss avss sg13_hv_nmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; about 1 uA pull-down
Xsp1 gp gear avdd avdd sg13_hv_pmos w=0.3u l=12u as=0.1p ad=0.1p ps=1.28u pd=1.28u
Xsp2 gp gear avss avss sg13_hv_nmos w=0.3u l=30u as=0.1p ad=0.1p ps=1.28u pd=1.28u

* PRESET SWITCHES
* The switches from vr close only once the driver's window has ended. Closed during the window,
* they would pull vr down to C1's level and leave the DAC to charge C1 through its own 4.4 kOhm.
Xpb1 presetb preset avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb2 presetb preset avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp1n vr fin vc1 avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; takes the driver's last few mV out of C1
Xp1p vr finb vc1 avdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp2n vr fin vctrl avss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; smallest, it loads vctrl
Xp2p vr finb vctrl avdd sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* PRESET WINDOW
* drv is high for the first 26 to 46 ns of the preset (ff_cold to ss_hot), the time an rppd and MIM
* ramp on wd takes to cross an inverter threshold. fin follows it to the end of the preset. A wide
* nmos empties wd when preset falls, which opens the switches from vr.
Xpw1p pset presetb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpw1n pset presetb avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xrw pset wd avss rppd w=0.5u l=150u b=0      ; 78k
Xcw wd avss cap_cmim w=20u l=20u             ; 0.6 pF, 47 ns with the 78k
Xwr wd presetb avss avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; wide, 0.6 pF to empty
Xwi1p finb wd avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwi1n finb wd avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xwi2p fin finb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwi2n fin finb avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xwd1p drvb pset avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwd2p drvb finb avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xwd1n drvb pset wd1 avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; also sinks the pmos bias current
Xwd2n wd1 finb avss avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xwd3p drv drvb avdd avdd sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u    ; also sources the nmos bias current
Xwd3n drv drvb avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PRESET DRIVER BIAS
* About 50 uA through rppd from drv and into drvb, so the bias is off while drv is low and draws
* nothing in lock.
Xbp pb pb avdd avdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xbrp pb drvb avss rppd w=0.5u l=51u b=0      ; 27k
Xbn nb nb avss avss sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xbrn drv nb avss rppd w=0.5u l=51u b=0

* PRESET DRIVER
* Two transconductors in unity gain from vr onto C1, which is their compensation. The nmos pair
* works from about 1.1 V up and the pmos pair up to about 1.3 V, and both slew C1 the same way, so
* together they cover 0.5 to 2.0 V. Their offset is left to the switches from vr.
Xtn tn nb avss avss sg13_hv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.7u pd=20.7u        ; 250 uA tail, slews C1 over 1.5 V in about 25 ns
Xin1 mp vr tn avss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xin2 dout vc1 tn avss sg13_hv_nmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xlp1 mp mp avdd avdd sg13_hv_pmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u    ; wide, so the output stays saturated up to 2.0 V at 2.375 V
Xlp2 dout mp avdd avdd sg13_hv_pmos w=60u l=1u as=20.4p ad=20.4p ps=120.7u pd=120.7u
Xlpoff mp drv avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xtp tp pb avdd avdd sg13_hv_pmos w=20u l=1u as=6.8p ad=6.8p ps=40.7u pd=40.7u
Xip1 mn vr tp tp sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
Xip2 dout vc1 tp tp sg13_hv_pmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.7u pd=80.7u
Xln1 mn mn avss avss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u      ; wide, so the output stays saturated down to 0.5 V
Xln2 dout mn avss avss sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.7u pd=80.7u
Xlnoff mn drvb avss avss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The output reaches vc1 through a switch, so that the tail nodes cannot empty into C1 through the
* input devices once the tails are off. That charge is about 20 mV on C1 and would take the rest of
* the preset to remove.
Xon dout drv vc1 avss sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xop dout drvb vc1 avdd sg13_hv_pmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.7u pd=16.7u

* WIRE ESTIMATES
Cw_vctrl vctrl avss 4f
Cw_vc1 vc1 avss 6f
Cw_tap tap avss 3f
Cw_gn gn avss 2f
Cw_gp gp avss 2f
Cw_wd wd avss 2f
Cw_dout dout avss 5f
Cw_tn tn avss 3f
Cw_tp tp avss 3f
Cw_mp mp avss 3f
Cw_mn mn avss 3f

.ends loop_filter
