v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_soft_start: RC-timed current source into tap at enable (precharged RC, degenerated NMOS, PMOS mirror 1:4) and output discharge in power down} -200 -600 0 0 0.3 0.3 {}
T {In power down the ramp node is held at vin. At enable it decays through RRAMP, so MSINK and the mirror push a falling current into tap: the loop sees vout as too high and raises it as the current dies away, with no windup of the first stage.} -200 -560 0 0 0.25 0.25 {}
T {In regulation the ramp node sits at vss through RRAMP and MSW, so the block is off with a defined operating point.} -200 -530 0 0 0.25 0.25 {}
T {The vin trigger is armed at power-up and in power down, and disarmed by the latch once vout is up and the ramp has decayed. The latch draws nothing in either state.} -200 -500 0 0 0.25 0.25 {}
C {iopin.sym} -160 -460 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -400 0 0 {name=p3 lab=off}
C {ipin.sym} -160 -370 0 0 {name=p4 lab=off_b}
C {iopin.sym} -160 -340 0 0 {name=p5 lab=tap}
C {iopin.sym} -160 -310 0 0 {name=p6 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPRECHARGE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off_b}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ramp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {holds the ramp node at vin in power down} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RRAMP w=0.5e-6 l=270e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=ramp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=ramp_low}
T {about 0.8 Mohm: with CRAMP a 5 us decay, slow enough for no overshoot at 5 mA} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=ramp_low}
C {lab_pin.sym} -20 140 0 0 {name=l8 lab=off_b}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=vss}
T {opens RRAMP in power down, so the precharge draws nothing} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CRAMP model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=ramp}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=kick}
T {6 pF to vin through MKICK, so a fast vin ramp lifts the ramp node and starts the block as enable does} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=MKICK l=0.5u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 0 {name=l35 lab=vin}
C {lab_pin.sym} 280 200 0 0 {name=l36 lab=disarmed}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=kick}
C {lab_pin.sym} 320 200 0 0 {name=l38 lab=vin}
T {opens once regulation is reached, so a later vin step no longer reaches the ramp node; 22 uA for a 1 us ramp to 3.6 V} 340 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSINK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ramp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=degeneration}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {with RDEGENERATION about 13 uA at enable from vin 2.0 V; cut off once the ramp falls below its threshold} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 140 0 0 {name=RDEGENERATION w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 110 0 0 {name=l17 lab=degeneration}
C {lab_pin.sym} 620 170 0 0 {name=l18 lab=vss}
T {about 100 kohm: current follows the ramp nearly linearly} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MENABLE l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 880 -400 0 0 {name=l20 lab=off}
C {lab_pin.sym} 920 -370 0 0 {name=l21 lab=top}
C {lab_pin.sym} 920 -400 0 0 {name=l22 lab=vin}
T {opens the mirror in power down, while MSINK is fully on} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MDIODE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l23 lab=top}
C {lab_pin.sym} 880 -200 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 920 -170 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 920 -200 0 0 {name=l26 lab=vin}
T {mirror unit} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MOUT l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l27 lab=top}
C {lab_pin.sym} 1280 -200 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 1320 -170 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 1320 -200 0 0 {name=l30 lab=vin}
T {4 units: about 50 uA into the 15 kohm tap at enable, enough to hold vout near 0} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MDISCHARGE l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 1280 140 0 0 {name=l32 lab=off}
C {lab_pin.sym} 1320 170 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l34 lab=vss}
T {holds vout low in power down: sinks what the pass device lets through before v2 catches up with a fast vin ramp} 1340 90 0 0 0.2 0.2 {}
T {ARMING LATCH} 1700 -650 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -400 0 0 {name=MLATCH_PA l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1720 -430 0 0 {name=l39 lab=vin}
C {lab_pin.sym} 1680 -400 0 0 {name=l40 lab=disarmed}
C {lab_pin.sym} 1720 -370 0 0 {name=l41 lab=armed}
C {lab_pin.sym} 1720 -400 0 0 {name=l42 lab=vin}
T {weak, so the set path wins} 1740 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -250 0 0 {name=MLATCH_NA l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -280 0 0 {name=l43 lab=armed}
C {lab_pin.sym} 1680 -250 0 0 {name=l44 lab=disarmed}
C {lab_pin.sym} 1720 -220 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 1720 -250 0 0 {name=l46 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -400 0 0 {name=MLATCH_PB l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 0 {name=l47 lab=vin}
C {lab_pin.sym} 1980 -400 0 0 {name=l48 lab=armed}
C {lab_pin.sym} 2020 -370 0 0 {name=l49 lab=disarmed}
C {lab_pin.sym} 2020 -400 0 0 {name=l50 lab=vin}
T {weak, so MARM wins} 2040 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -250 0 0 {name=MLATCH_NB l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -280 0 0 {name=l51 lab=disarmed}
C {lab_pin.sym} 1980 -250 0 0 {name=l52 lab=armed}
C {lab_pin.sym} 2020 -220 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 2020 -250 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2300 -400 0 0 {name=CARMED model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -430 0 0 {name=l55 lab=armed}
C {lab_pin.sym} 2300 -370 0 0 {name=l56 lab=vin}
T {about 60 fF each: armed follows a fast vin ramp and disarmed stays low, so the latch powers up armed} 2320 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2300 -250 0 0 {name=CDISARMED model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2300 -280 0 0 {name=l57 lab=disarmed}
C {lab_pin.sym} 2300 -220 0 0 {name=l58 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -50 0 0 {name=MARM l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -80 0 0 {name=l59 lab=disarmed}
C {lab_pin.sym} 1980 -50 0 0 {name=l60 lab=off}
C {lab_pin.sym} 2020 -20 0 0 {name=l61 lab=vss}
C {lab_pin.sym} 2020 -50 0 0 {name=l62 lab=vss}
T {re-arms in power down} 2040 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -50 0 0 {name=MSET_VOUT l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 -80 0 0 {name=l63 lab=armed}
C {lab_pin.sym} 1680 -50 0 0 {name=l64 lab=vout}
C {lab_pin.sym} 1720 -20 0 0 {name=l65 lab=set_mid}
C {lab_pin.sym} 1720 -50 0 0 {name=l66 lab=vss}
T {disarms once vout is up} 1740 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 100 0 0 {name=MSET_RAMP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1720 70 0 0 {name=l67 lab=set_mid}
C {lab_pin.sym} 1680 100 0 0 {name=l68 lab=decayed}
C {lab_pin.sym} 1720 130 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 1720 100 0 0 {name=l70 lab=vss}
T {and only once the ramp has decayed, so the soft-start current is never cut off early} 1740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -50 0 0 {name=MDECAYED_P l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -80 0 0 {name=l71 lab=vin}
C {lab_pin.sym} 2280 -50 0 0 {name=l72 lab=ramp}
C {lab_pin.sym} 2320 -20 0 0 {name=l73 lab=decayed}
C {lab_pin.sym} 2320 -50 0 0 {name=l74 lab=vin}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MDECAYED_N l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 70 0 0 {name=l75 lab=decayed}
C {lab_pin.sym} 2280 100 0 0 {name=l76 lab=ramp}
C {lab_pin.sym} 2320 130 0 0 {name=l77 lab=vss}
C {lab_pin.sym} 2320 100 0 0 {name=l78 lab=vss}
T {skewed inverter: decayed rises only once the ramp is near the NMOS threshold, where MSINK is off} 2340 50 0 0 0.2 0.2 {}
