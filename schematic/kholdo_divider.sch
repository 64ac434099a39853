v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_divider: rppd feedback divider of gain two, four series units a leg, interleaved, dummies at both ends} -200 -460 0 0 0.3 0.3 {}
T {units of 2 um by 69.4 um, about 9 kohm each, so R1 = R2 = 36 kohm and 16.7 uA at 1.2 V} -200 -420 0 0 0.25 0.25 {}
C {iopin.sym} -160 -360 0 0 {name=p1 lab=vout}
C {opin.sym} -160 -330 0 0 {name=p2 lab=tap}
C {iopin.sym} -160 -300 0 0 {name=p3 lab=vss}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RDUMMY1 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -230 0 0 {name=l1 lab=vss}
C {lab_pin.sym} 0 -170 0 0 {name=l2 lab=vss}
T {dummy} 20 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 100 -200 0 0 {name=RTOP1 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -230 0 0 {name=l3 lab=vout}
C {lab_pin.sym} 100 -170 0 0 {name=l4 lab=t1}
T {R1} 120 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 -200 0 0 {name=RBOT1 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -230 0 0 {name=l5 lab=tap}
C {lab_pin.sym} 200 -170 0 0 {name=l6 lab=b1}
T {R2} 220 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RTOP2 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -230 0 0 {name=l7 lab=t1}
C {lab_pin.sym} 300 -170 0 0 {name=l8 lab=t2}
T {R1} 320 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -200 0 0 {name=RBOT2 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -230 0 0 {name=l9 lab=b1}
C {lab_pin.sym} 400 -170 0 0 {name=l10 lab=b2}
T {R2} 420 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -200 0 0 {name=RTOP3 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -230 0 0 {name=l11 lab=t2}
C {lab_pin.sym} 500 -170 0 0 {name=l12 lab=t3}
T {R1} 520 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -200 0 0 {name=RBOT3 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -230 0 0 {name=l13 lab=b2}
C {lab_pin.sym} 600 -170 0 0 {name=l14 lab=b3}
T {R2} 620 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 700 -200 0 0 {name=RTOP4 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -230 0 0 {name=l15 lab=t3}
C {lab_pin.sym} 700 -170 0 0 {name=l16 lab=tap}
T {R1} 720 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 -200 0 0 {name=RBOT4 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -230 0 0 {name=l17 lab=b3}
C {lab_pin.sym} 800 -170 0 0 {name=l18 lab=vss}
T {R2} 820 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -200 0 0 {name=RDUMMY2 w=2e-6 l=69.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -230 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 900 -170 0 0 {name=l20 lab=vss}
T {dummy} 920 -210 0 0 0.2 0.2 {}
