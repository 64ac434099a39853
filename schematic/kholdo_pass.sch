v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_pass: PMOS pass device, the loop's third stage, source and well on vin, with a 1:80 sense finger beside it} -200 -260 0 0 0.3 0.3 {}
C {iopin.sym} -160 -200 0 0 {name=p1 lab=vin}
C {ipin.sym} -160 -170 0 0 {name=p2 lab=v2}
C {iopin.sym} -160 -140 0 0 {name=p3 lab=vout}
C {opin.sym} -80 -200 0 0 {name=p4 lab=sense}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MPASS l=0.5u w=800u ng=80 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=v2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vin}
T {80 fingers of 10 um: 5 mA at 0.8 V dropout at slow_hot with the gate above 0.25 V} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MSENSE l=0.5u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l5 lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=v2}
C {lab_pin.sym} 420 30 0 0 {name=l7 lab=sense}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=vin}
T {one finger of the same 10 um, 1:80, to be drawn among the pass fingers at the same orientation. 0.70 uA at tt without load} 440 -50 0 0 0.2 0.2 {}
