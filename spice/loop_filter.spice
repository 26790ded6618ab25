.subckt loop_filter vctrl vc1 vr gear preset avdd avss

* RESISTORS
* R1 = 33.6k at 260 Ohm/sq, split as R1/4 and 3R1/4 at the tap
Xr1a vctrl tap avss rppd w=1u l=30.1u b=0    ; 7.8k, plus the closed gear switch gives R1/4
Xr1b tap vc1 avss rppd w=1u l=100.2u b=0   ; 25.8k, so R1 = 33.6k with the gear open

* CAPACITORS
Xc1 vc1 avss cap_cmim w=44.6u l=44.6u      ; 3.0 pF
Xc2 vctrl avss cap_cmim w=9.1u l=9.1u      ; 0.13 pF device, the rest of C2 is parasitic

* GEAR SWITCH
* The gear switch spans R1b from the tap to vc1. With the slow gate edge its channel empties
* into C1 while it still conducts, so the vc1 side carries the half-size dummy units and the tap
* side carries only small trim dummies. The trim sizes null the charge through R1a into vctrl
* over the 0.5 to 2.0 V range.
Xgn tap gn vc1 avss sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u      ; about 2k at mid-range, narrow enough to keep the charge under 1 fC at the crossings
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
Xpb1 presetb preset avdd avdd sg13_hv_pmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xpb2 presetb preset avss avss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
Xp1n vr preset vc1 avss sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u       ; C1 preset in a few tens of ns
Xp1p vr presetb vc1 avdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Xp2n vr preset vctrl avss sg13_hv_nmos w=0.3u l=0.45u as=0.1p ad=0.1p ps=1.28u pd=1.28u     ; smallest, it loads vctrl
Xp2p vr presetb vctrl avdd sg13_hv_pmos w=0.6u l=0.45u as=0.2p ad=0.2p ps=1.88u pd=1.88u

* WIRE ESTIMATES
Cw_vctrl vctrl avss 4f
Cw_vc1 vc1 avss 6f
Cw_tap tap avss 3f
Cw_gn gn avss 2f
Cw_gp gp avss 2f

.ends loop_filter
