v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_gain_stage: non-inverting second stage, NMOS common source into a 1:3 PMOS mirror, NMOS current-source load on v2} -200 -460 0 0 0.3 0.3 {}
C {ipin.sym} -160 -360 0 0 {name=p1 lab=vin}
C {ipin.sym} -160 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=nbias}
C {ipin.sym} -160 -270 0 0 {name=p4 lab=v1}
C {opin.sym} -80 -360 0 0 {name=p5 lab=v2}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MMIRROR_DIODE l=2u w=2.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {short L keeps the mirror pole well above the loop's crossover} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MMIRROR_OUT l=2u w=7.5u ng=3 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=v2}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vin}
T {three fingers of the diode's size, 1:3: sources the pass gate} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIN l=4u w=5.33u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l9 lab=pg}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=v1}
C {lab_pin.sym} 20 30 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=vss}
T {a third of the output's current at 2 uA/square, the input load mirror's density, so v1 sits at the load mirror's level} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MLOAD l=4u w=16u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l13 lab=v2}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=nbias}
C {lab_pin.sym} 420 30 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 420 0 0 0 {name=l16 lab=vss}
T {4 bias units, 8 uA: pulls the pass gate down at 2.5 V/us or more} 440 -50 0 0 0.2 0.2 {}
