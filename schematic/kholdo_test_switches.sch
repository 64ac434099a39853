v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schematic/generate/sch_test_switches.tcl; edit the script, not this file.} -400 -640 0 0 0.3 0.3 {}
T {Test-mode switches, all hv: NMOS switch v1 to vss (v1_low), NMOS switch v2 to vss (pass), PMOS switch v2 to vin (off_b),} -400 -560 0 0 0.3 0.3 {}
T {and v1 to atest through a CMOS transmission gate (tsel, tsel_b) in series with 200 kohm of rppd.} -400 -525 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=v1}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=v2}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=atest}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=v1_low}
C {ipin.sym} -400 -160 0 0 {name=p7 lab=pass}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=off_b}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=tsel}
C {ipin.sym} -400 -40 0 0 {name=p10 lab=tsel_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Mv1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 120 20 90 {lab=v1}
C {lab_pin.sym} 20 90 0 1 {name=l1 lab=v1}
N 20 180 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l2 lab=vss}
N -20 150 -60 150 {lab=v1_low}
C {lab_pin.sym} -60 150 0 0 {name=l3 lab=v1_low}
N 20 150 100 150 {lab=vss}
C {lab_pin.sym} 100 150 0 1 {name=l4 lab=vss}
T {4u/0.45u, 2 fingers: v1 at 15 mV with 20 uA (ss, 85 C, vin 2.0 V)} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 150 0 0 {name=Mv2_n
l=0.45u
w=6u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 570 120 570 90 {lab=v2}
C {lab_pin.sym} 570 90 0 1 {name=l5 lab=v2}
N 570 180 570 210 {lab=vss}
C {lab_pin.sym} 570 210 0 1 {name=l6 lab=vss}
N 530 150 490 150 {lab=pass}
C {lab_pin.sym} 490 150 0 0 {name=l7 lab=pass}
N 570 150 650 150 {lab=vss}
C {lab_pin.sym} 650 150 0 1 {name=l8 lab=vss}
T {6u/0.45u, 2 fingers: v2 at 18 mV with 20 uA even at vin 1.3 V} 490 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -250 0 0 {name=Mv2_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 570 -280 570 -310 {lab=vin}
C {lab_pin.sym} 570 -310 0 1 {name=l9 lab=vin}
N 570 -220 570 -190 {lab=v2}
C {lab_pin.sym} 570 -190 0 1 {name=l10 lab=v2}
N 530 -250 490 -250 {lab=off_b}
C {lab_pin.sym} 490 -250 0 0 {name=l11 lab=off_b}
N 570 -250 650 -250 {lab=vin}
C {lab_pin.sym} 650 -250 0 1 {name=l12 lab=vin}
T {2u/0.4u: 10 pF from 0 to vin - 50 mV in 0.3 us} 490 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 150 0 0 {name=Mtg_n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1120 120 1120 90 {lab=v1}
C {lab_pin.sym} 1120 90 0 1 {name=l13 lab=v1}
N 1120 180 1120 210 {lab=tg}
C {lab_pin.sym} 1120 210 0 1 {name=l14 lab=tg}
N 1080 150 1040 150 {lab=tsel}
C {lab_pin.sym} 1040 150 0 0 {name=l15 lab=tsel}
N 1120 150 1200 150 {lab=vss}
C {lab_pin.sym} 1200 150 0 1 {name=l16 lab=vss}
T {2u/0.45u: passes the low end of v1} 1040 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -250 0 0 {name=Mtg_p
l=0.4u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1120 -280 1120 -310 {lab=tg}
C {lab_pin.sym} 1120 -310 0 1 {name=l17 lab=tg}
N 1120 -220 1120 -190 {lab=v1}
C {lab_pin.sym} 1120 -190 0 1 {name=l18 lab=v1}
N 1080 -250 1040 -250 {lab=tsel_b}
C {lab_pin.sym} 1040 -250 0 0 {name=l19 lab=tsel_b}
N 1120 -250 1200 -250 {lab=vin}
C {lab_pin.sym} 1200 -250 0 1 {name=l20 lab=vin}
T {4u/0.4u: passes the high end, gate under 11 kohm over 0.5 to 1.5 V at vin 2.0 V} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 150 0 0 {name=Ratest
w=0.5e-6
l=393.5e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
N 1700 120 1700 90 {lab=tg}
C {lab_pin.sym} 1700 90 0 1 {name=l21 lab=tg}
N 1700 180 1700 210 {lab=atest}
C {lab_pin.sym} 1700 210 0 1 {name=l22 lab=atest}
T {0.5u/393.5u, 200 kohm: a 10 pF pin at 0 V draws 4 uA from v1 at 0.8 V} 1640 230 0 0 0.2 0.2 {}
