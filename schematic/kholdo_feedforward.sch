v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_feedforward: NMOS common-source transconductor from v1 to vout} -200 -260 0 0 0.3 0.3 {}
C {ipin.sym} -160 -200 0 0 {name=p1 lab=vss}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=v1}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=vout}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MFF l=4u w=60u ng=6 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vout}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v1}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {15 squares at the gain-stage input's density, about 32 uA; its current also keeps the pass device busy at no load, which damps the output at 0 mA} 40 -50 0 0 0.2 0.2 {}
