v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_slew_boost: pull-down on v2 while vin falls, a capacitor from vin into a common-gate NMOS} -200 -560 0 0 0.3 0.3 {}
T {MSINK and MCLAMP copy the diode stack MTOP over MBOTTOM at four times its size, so the coupled node rests where MSINK is just conducting and a falling vin turns it on at once.} -200 -520 0 0 0.25 0.25 {}
C {iopin.sym} -160 -460 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -400 0 0 {name=p3 lab=pbias}
C {ipin.sym} -160 -370 0 0 {name=p4 lab=off}
C {iopin.sym} -160 -340 0 0 {name=p5 lab=v2}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CBOOST model=cap_cmim w=30e-6 l=30e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=coupled}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=vin}
T {8 units of 30 um, about 11 pF: close to Cm2 with the pass device's Cgd, so its current alone takes v2 down with vin. Bottom plate on vin} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MSINK l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l3 lab=v2}
C {lab_pin.sym} 380 0 0 0 {name=l4 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=coupled}
C {lab_pin.sym} 420 0 0 0 {name=l6 lab=vss}
T {four times MTOP, so it carries the coupling current of a 1 us edge with the coupled node above vss} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MCLAMP l=1u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l7 lab=coupled}
C {lab_pin.sym} 380 200 0 0 {name=l8 lab=coupled}
C {lab_pin.sym} 420 230 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 420 200 0 0 {name=l10 lab=vss}
T {four times MBOTTOM. Takes the coupling current to vss while vin rises and brings the node back to rest within a few microseconds} 440 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MFEED l=100u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l11 lab=vin}
C {lab_pin.sym} 780 -200 0 0 {name=l12 lab=pbias}
C {lab_pin.sym} 820 -170 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 820 -200 0 0 {name=l14 lab=vin}
T {1/200 of a bias unit, about 10 nA} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MTOP l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 780 0 0 0 {name=l16 lab=gate}
C {lab_pin.sym} 820 30 0 0 {name=l17 lab=mid}
C {lab_pin.sym} 820 0 0 0 {name=l18 lab=vss}
T {replica of MSINK at a quarter of its size} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 0 {name=MBOTTOM l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l19 lab=mid}
C {lab_pin.sym} 780 200 0 0 {name=l20 lab=mid}
C {lab_pin.sym} 820 230 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 820 200 0 0 {name=l22 lab=vss}
T {replica of MCLAMP at a quarter of its size} 840 150 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CGATE model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l23 lab=gate}
C {lab_pin.sym} 1200 30 0 0 {name=l24 lab=vss}
T {0.3 pF: holds the gate while the coupled node drops under MSINK. The gate then takes about 40 us to come up after power down} 1220 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MRETURN l=100u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=v2}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=vin}
T {four times MFEED: gives MSINK's rest current back to v2, so the gain stage and the feed-forward device do not rise to supply it} 1240 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MOFF_COUPLED l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l29 lab=coupled}
C {lab_pin.sym} 1180 200 0 0 {name=l30 lab=off}
C {lab_pin.sym} 1220 230 0 0 {name=l31 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l32 lab=vss}
T {holds the coupled node at vss in power down, so a falling vin does not pull it below vss while off has its drive} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MOFF_GATE l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l33 lab=gate}
C {lab_pin.sym} 1580 200 0 0 {name=l34 lab=off}
C {lab_pin.sym} 1620 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 1620 200 0 0 {name=l36 lab=vss}
T {empties CGATE in power down. Left charged, MSINK would draw tens of microamperes from v2, which the power-down switch holds at vin, and a fast vin ramp through MFEED would turn the pass device on} 1640 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 400 0 0 {name=MFLOOR l=1u w=64u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 420 430 0 0 {name=l39 lab=coupled}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=vss}
T {four times MSINK. When vin collapses to 0 V the switches lose their drive and the coupled node goes below vss, and MFLOOR then carries most of the coupling current, so MSINK does not drain v2 before the next ramp} 440 350 0 0 0.2 0.2 {}
