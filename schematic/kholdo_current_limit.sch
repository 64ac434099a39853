v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {CURRENT LIMIT} -200 -560 0 0 0.3 0.3 {}
T {nbias is not used inside: the limit is set against a pbias copy alone.} -200 -520 0 0 0.25 0.25 {}
C {iopin.sym} -160 -440 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -410 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -380 0 0 {name=p3 lab=pbias}
C {ipin.sym} -160 -350 0 0 {name=p4 lab=nbias}
C {iopin.sym} -160 -320 0 0 {name=p5 lab=sense}
C {iopin.sym} -160 -290 0 0 {name=p6 lab=v2}
C {opin.sym} -160 -260 0 0 {name=p7 lab=excess}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSENSE_DIODE l=1u w=320u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=sense}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {80 fingers: keeps the sense finger saturated like the pass device} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MMIRROR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=excess}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one finger of the same, 1:80} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=excess}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vin}
T {pbias unit, the threshold of the excess} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MEXCESS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=excess}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=excess}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=vin}
T {diode for the excess, also mirrored by the v1 floor} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPULLUP l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 lab=vin}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 lab=excess}
C {lab_pin.sym} 1220 -170 0 0 {name=l19 lab=v2}
C {lab_pin.sym} 1220 -200 0 0 {name=l20 lab=vin}
T {8 fingers, 1:8 against the gain stage's pull-down} 1240 -250 0 0 0.2 0.2 {}
