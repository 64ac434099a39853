v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_bias: constant-gm beta multiplier (M1 to M4, RS) with start-up branch (MS1 to MS7, CS) and power-down switches} -200 -560 0 0 0.3 0.3 {}
T {2 uA a branch at tt; pbias feeds PMOS mirrors of the same unit (4u/4u), nbias NMOS mirrors of the same unit} -200 -520 0 0 0.25 0.25 {}
C {ipin.sym} -160 -440 0 0 {name=p1 lab=vin}
C {ipin.sym} -160 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -380 0 0 {name=p3 lab=off}
C {ipin.sym} -160 -350 0 0 {name=p4 lab=off_b}
C {opin.sym} -80 -440 0 0 {name=p5 lab=pbias}
C {opin.sym} -80 -410 0 0 {name=p6 lab=nbias}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=M3 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {diode of the PMOS mirror, long L for output resistance} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -200 0 0 {name=M4 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -230 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 320 -170 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 320 -200 0 0 {name=l8 lab=vin}
T {1:1 with M3} 340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=M2 l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nbias}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=ns}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {K = 4 unit fingers, sets the beta-multiplier ratio} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=M1 l=4u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=nbias}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=vss}
T {NMOS unit, diode; every nbias mirror copies this 4u/4u} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 140 0 0 {name=RS w=0.5e-6 l=96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 110 0 0 {name=l17 lab=ns}
C {lab_pin.sym} 20 170 0 0 {name=l18 lab=vss}
T {about 50 kohm, gives 2 uA a branch at tt} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MS1 l=40u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 0 {name=l19 lab=feed}
C {lab_pin.sym} 580 -200 0 0 {name=l20 lab=off}
C {lab_pin.sym} 620 -170 0 0 {name=l21 lab=kick}
C {lab_pin.sym} 620 -200 0 0 {name=l22 lab=vin}
T {weak pull-up, about 0.6 uA at tt while it acts; gated by off so power down draws nothing} 640 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MS2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l23 lab=kick}
C {lab_pin.sym} 580 0 0 0 {name=l24 lab=nbias}
C {lab_pin.sym} 620 30 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l26 lab=vss}
T {senses nbias, overpowers MS1 once the core runs} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=MS3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 0 {name=l27 lab=kick}
C {lab_pin.sym} 880 0 0 0 {name=l28 lab=off}
C {lab_pin.sym} 920 30 0 0 {name=l29 lab=vss}
C {lab_pin.sym} 920 0 0 0 {name=l30 lab=vss}
T {holds kick low in power down} 940 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 200 0 0 {name=MS4 l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l31 lab=pbias}
C {lab_pin.sym} 580 200 0 0 {name=l32 lab=kick}
C {lab_pin.sym} 620 230 0 0 {name=l33 lab=sd}
C {lab_pin.sym} 620 200 0 0 {name=l34 lab=vss}
T {start-up injector, pulls pbias low from the zero-current state} 640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 320 0 0 {name=RSU w=0.5e-6 l=20e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 290 0 0 {name=l35 lab=sd}
C {lab_pin.sym} 620 350 0 0 {name=l36 lab=vss}
T {about 10 kohm, limits the start-up kick} 640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 260 0 0 {name=MPDN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 230 0 0 {name=l37 lab=nbias}
C {lab_pin.sym} 280 260 0 0 {name=l38 lab=off}
C {lab_pin.sym} 320 290 0 0 {name=l39 lab=vss}
C {lab_pin.sym} 320 260 0 0 {name=l40 lab=vss}
T {power down: nbias to vss} 340 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -400 0 0 {name=MPDP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l41 lab=vin}
C {lab_pin.sym} -20 -400 0 0 {name=l42 lab=off_b}
C {lab_pin.sym} 20 -370 0 0 {name=l43 lab=pbias}
C {lab_pin.sym} 20 -400 0 0 {name=l44 lab=vin}
T {power down: pbias to vin} 40 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -400 0 0 {name=MS5 l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l45 lab=vin}
C {lab_pin.sym} 580 -400 0 0 {name=l46 lab=started}
C {lab_pin.sym} 620 -370 0 0 {name=l47 lab=feed}
C {lab_pin.sym} 620 -400 0 0 {name=l48 lab=vin}
T {cuts the pull-up once the bias is up, so MS2 then holds kick low with no current} 640 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MS6 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l49 lab=vin}
C {lab_pin.sym} 880 -400 0 0 {name=l50 lab=pbias}
C {lab_pin.sym} 920 -370 0 0 {name=l51 lab=started}
C {lab_pin.sym} 920 -400 0 0 {name=l52 lab=vin}
T {a quarter bias unit: lifts started once the core runs, then carries nothing with started at vin} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -200 0 0 {name=MS7 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l53 lab=started}
C {lab_pin.sym} 1180 -200 0 0 {name=l54 lab=off}
C {lab_pin.sym} 1220 -170 0 0 {name=l55 lab=vss}
C {lab_pin.sym} 1220 -200 0 0 {name=l56 lab=vss}
T {clears started in power down, so every enable starts with the pull-up armed} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CS model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l57 lab=started}
C {lab_pin.sym} 1200 30 0 0 {name=l58 lab=vss}
T {about 75 fF: keeps started near vss while vin rises with the bias off, also after a dip deep enough to stop the bias, so the pull-up acts on the way back up} 1220 -10 0 0 0.2 0.2 {}
