v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_compensation: two series nulling branches from vout, Rm1-Cm1 to v1 and Rm2-Cm2 to v2} -200 -360 0 0 0.3 0.3 {}
C {iopin.sym} -160 -300 0 0 {name=p1 lab=v1}
C {iopin.sym} -160 -270 0 0 {name=p2 lab=v2}
C {iopin.sym} -160 -240 0 0 {name=p3 lab=vout}
C {iopin.sym} -160 -210 0 0 {name=p4 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=RM1 w=1e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=v1}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=n1}
T {about 0.8 kohm, zero near 6 MHz} 20 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 60 0 0 {name=CM1 model=cap_cmim w=30e-6 l=30e-6 m=25 spiceprefix=X}
C {lab_pin.sym} 0 30 0 0 {name=l3 lab=n1}
C {lab_pin.sym} 0 90 0 0 {name=l4 lab=vout}
T {5 x 5 units of 30 um, 34 pF: sets the crossover near 0.45 MHz at tt. Bottom plate on vout, the low-impedance side} 20 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -100 0 0 {name=RM2 w=1e-6 l=4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -130 0 0 {name=l5 lab=v2}
C {lab_pin.sym} 400 -70 0 0 {name=l6 lab=n2}
T {about 1 kohm, small so the third and fourth poles stay real at 5 mA} 420 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 60 0 0 {name=CM2 model=cap_cmim w=30e-6 l=30e-6 m=7 spiceprefix=X}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 400 90 0 0 {name=l8 lab=vout}
T {7 units of 30 um, 9.6 pF: damps the inner loop at no load. Bottom plate on vout} 420 50 0 0 0.2 0.2 {}
