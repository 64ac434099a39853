v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_input_stage: PMOS differential pair with NMOS current-mirror load, single-ended output v1} -200 -460 0 0 0.3 0.3 {}
T {fb rising lowers the diode current, so v1 rises} -200 -420 0 0 0.25 0.25 {}
C {ipin.sym} -160 -360 0 0 {name=p1 lab=vin}
C {ipin.sym} -160 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=pbias}
C {ipin.sym} -160 -270 0 0 {name=p4 lab=vref}
C {ipin.sym} -160 -240 0 0 {name=p5 lab=fb}
C {opin.sym} -80 -360 0 0 {name=p6 lab=v1}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -260 0 0 {name=MTAIL l=4u w=40u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -290 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 180 -260 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 220 -230 0 0 {name=l3 lab=tail}
C {lab_pin.sym} 220 -260 0 0 {name=l4 lab=vin}
T {10 bias units, 20 uA tail at tt} 240 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -100 0 0 {name=MREF l=1.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 lab=tail}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=vref}
C {lab_pin.sym} 20 -70 0 0 {name=l7 lab=v1}
C {lab_pin.sym} 20 -100 0 0 {name=l8 lab=tail}
T {300 um2 each for flicker noise; wide for gm near weak inversion} 40 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MFB l=1.5u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -130 0 0 {name=l9 lab=tail}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=fb}
C {lab_pin.sym} 420 -70 0 0 {name=l11 lab=d1}
C {lab_pin.sym} 420 -100 0 0 {name=l12 lab=tail}
T {matched to MREF, bulk on the common source} 440 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=MLOAD_OUT l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l13 lab=v1}
C {lab_pin.sym} -20 100 0 0 {name=l14 lab=d1}
C {lab_pin.sym} 20 130 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l16 lab=vss}
T {2 uA/square, the density of the gain-stage input, to hold the systematic offset down} 40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MLOAD_DIODE l=4u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 0 {name=l17 lab=d1}
C {lab_pin.sym} 380 100 0 0 {name=l18 lab=d1}
C {lab_pin.sym} 420 130 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l20 lab=vss}
T {L of 4 um keeps its gm below the pair's, so its noise counts less} 440 50 0 0 0.2 0.2 {}
