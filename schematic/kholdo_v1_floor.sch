v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_v1_floor: NMOS follower on v1, its gate set by a replica of the gain-stage input and its drain fed by the current limit's excess} -200 -460 0 0 0.3 0.3 {}
C {ipin.sym} -160 -360 0 0 {name=p1 lab=vin}
C {ipin.sym} -160 -330 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -300 0 0 {name=p3 lab=pbias}
C {ipin.sym} -160 -270 0 0 {name=p4 lab=v1_low}
C {ipin.sym} -160 -240 0 0 {name=p6 lab=excess}
C {iopin.sym} -80 -360 0 0 {name=p5 lab=v1}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MFEED l=40u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=feed}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {a tenth of a bias unit} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MOPEN l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 0 {name=l5 lab=feed}
C {lab_pin.sym} 380 -200 0 0 {name=l6 lab=v1_low}
C {lab_pin.sym} 420 -170 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 420 -200 0 0 {name=l8 lab=vin}
T {opens the feed while v1 is tied to vss} 440 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -200 0 0 {name=MRELEASE l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 0 {name=l9 lab=gate}
C {lab_pin.sym} 780 -200 0 0 {name=l10 lab=v1_low}
C {lab_pin.sym} 820 -170 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l12 lab=vss}
T {turns the follower off, so it never fights the v1 switch} 840 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSHIFT l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} -20 0 0 0 {name=l14 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l15 lab=replica}
C {lab_pin.sym} 20 0 0 0 {name=l16 lab=vss}
T {one finger of MFOLLOWER} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MREPLICA l=60u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l17 lab=replica}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=replica}
C {lab_pin.sym} 20 230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l20 lab=vss}
T {finger of the gain-stage input at a twentieth of its W/L} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MFOLLOWER l=1u w=44u ng=22 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l21 lab=supply}
C {lab_pin.sym} 380 0 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l23 lab=v1}
C {lab_pin.sym} 420 0 0 0 {name=l24 lab=vss}
T {22 fingers: sources the input stage's full sink near the replica's level} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -200 0 0 {name=MSUPPLY l=1u w=60u ng=30 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l25 lab=vin}
C {lab_pin.sym} 1180 -200 0 0 {name=l26 lab=excess}
C {lab_pin.sym} 1220 -170 0 0 {name=l27 lab=supply}
C {lab_pin.sym} 1220 -200 0 0 {name=l28 lab=vin}
T {30 times the limit's excess diode. It feeds the follower only while the limit acts, so the floor costs nothing in regulation} 1240 -250 0 0 0.2 0.2 {}
