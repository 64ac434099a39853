v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_current_limit: current comparator, the sense current mirrored 1:80 against a pbias copy, its excess mirrored 1:8 onto v2} -200 -560 0 0 0.3 0.3 {}
T {The sense finger's current flows in MSENSE_DIODE. MMIRROR draws 1/80 of it from the excess node, which MREF holds at vin up to 2 uA. Past that the rest comes through MEXCESS, and MPULLUP lifts v2 with eight times it.} -200 -520 0 0 0.25 0.25 {}
T {The limit lies where MPULLUP matches the gain stage's 8 uA pull-down, at 80 x 80 x (2 + 8/8) uA = 19 mA by hand and 16.7 mA at tt in the short bench. MPULLUP starts at about two thirds of it. nbias is not used inside.} -200 -490 0 0 0.25 0.25 {}
T {The loop is wound up during a short (v1 near vss). When the short opens, Cm1 and Cm2 carry the output's jump onto v1 and v2, which turns the pass device down and lifts v1 off its rail, so vout comes up to 1.2 V with at most 3 mV of overshoot over the corners and the cell needs no anti-windup.} -200 -460 0 0 0.25 0.25 {}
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
T {80 fingers of 4 um: holds the sense drain near 0.7 V at the limit, so the sense finger stays saturated like the pass device} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MMIRROR l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=excess}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vss}
T {one finger of the same: 1:80} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MREF l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l9 lab=vin}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -170 0 0 {name=l11 lab=excess}
C {lab_pin.sym} 420 -200 0 0 {name=l12 lab=vin}
T {bias unit, 2 uA at most. It carries only what MMIRROR draws, 13 nA at tt without load} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MEXCESS l=1u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l13 lab=vin}
C {lab_pin.sym} 780 -200 0 0 {name=l14 lab=excess}
C {lab_pin.sym} 820 -170 0 0 {name=l15 lab=excess}
C {lab_pin.sym} 820 -200 0 0 {name=l16 lab=vin}
T {diode for the excess, off while MREF covers MMIRROR} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MPULLUP l=1u w=16u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l17 lab=vin}
C {lab_pin.sym} 1180 -200 0 0 {name=l18 lab=excess}
C {lab_pin.sym} 1220 -170 0 0 {name=l19 lab=v2}
C {lab_pin.sym} 1220 -200 0 0 {name=l20 lab=vin}
T {8 fingers of the same: 1:8, so 1 uA of excess meets the 8 uA pull-down. The short current settles in about 1 us without ringing} 1240 -250 0 0 0.2 0.2 {}
