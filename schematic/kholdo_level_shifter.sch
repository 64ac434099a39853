v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schematic/generate/sch_level_shifter.tcl; edit the script, not this file.} -400 -640 0 0 0.3 0.3 {}
T {Cross-coupled hv PMOS latch on vin with hv NMOS inputs, driven by in and by its inverse on dvdd.} -400 -560 0 0 0.3 0.3 {}
T {A weak long-channel pull-down on out (gate out_b) and two MIM capacitors skew the latch, so it settles} -400 -525 0 0 0.3 0.3 {}
T {at out = 0 and out_b = vin when vin ramps up without dvdd.} -400 -495 0 0 0.3 0.3 {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=in}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=dvdd}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=vin}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vss}
C {opin.sym} -400 -240 0 0 {name=p5 lab=out}
C {opin.sym} -400 -200 0 0 {name=p6 lab=out_b}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=Minv_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -280 20 -310 {lab=dvdd}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=dvdd}
N 20 -220 20 -190 {lab=in_b}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=in_b}
N -20 -250 -60 -250 {lab=in}
C {lab_pin.sym} -60 -250 0 0 {name=l3 lab=in}
N 20 -250 100 -250 {lab=dvdd}
C {lab_pin.sym} 100 -250 0 1 {name=l4 lab=dvdd}
T {2u/0.4u: drives in_b to dvdd within ns at 1.08 V} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Minv_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 120 20 90 {lab=in_b}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=in_b}
N 20 180 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=vss}
N -20 150 -60 150 {lab=in}
C {lab_pin.sym} -60 150 0 0 {name=l7 lab=in}
N 20 150 100 150 {lab=vss}
C {lab_pin.sym} 100 150 0 1 {name=l8 lab=vss}
T {1u/0.45u: inverter on dvdd, no DC path at either input level} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -250 0 0 {name=Mlatch
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 -280 470 -310 {lab=vin}
C {lab_pin.sym} 470 -310 0 1 {name=l9 lab=vin}
N 470 -220 470 -190 {lab=out_b}
C {lab_pin.sym} 470 -190 0 1 {name=l10 lab=out_b}
N 430 -250 390 -250 {lab=out}
C {lab_pin.sym} 390 -250 0 0 {name=l11 lab=out}
N 470 -250 550 -250 {lab=vin}
C {lab_pin.sym} 550 -250 0 1 {name=l12 lab=vin}
T {0.3u/3u: weak, so a 1.08 V input wins against 3.6 V} 390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=Mlatch_b
l=3u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -280 920 -310 {lab=vin}
C {lab_pin.sym} 920 -310 0 1 {name=l13 lab=vin}
N 920 -220 920 -190 {lab=out}
C {lab_pin.sym} 920 -190 0 1 {name=l14 lab=out}
N 880 -250 840 -250 {lab=out_b}
C {lab_pin.sym} 840 -250 0 0 {name=l15 lab=out_b}
N 920 -250 1000 -250 {lab=vin}
C {lab_pin.sym} 1000 -250 0 1 {name=l16 lab=vin}
T {0.3u/3u: as Mlatch, rise under 90 ns into 150 fF} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 150 0 0 {name=Min
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 120 470 90 {lab=out_b}
C {lab_pin.sym} 470 90 0 1 {name=l17 lab=out_b}
N 470 180 470 210 {lab=vss}
C {lab_pin.sym} 470 210 0 1 {name=l18 lab=vss}
N 430 150 390 150 {lab=in}
C {lab_pin.sym} 390 150 0 0 {name=l19 lab=in}
N 470 150 550 150 {lab=vss}
C {lab_pin.sym} 550 150 0 1 {name=l20 lab=vss}
T {3u/0.45u: still switches at 0.5u (ss, -20 C, 1.08 V in, 3.6 V vin)} 390 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 150 0 0 {name=Min_b
l=0.45u
w=3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 120 920 90 {lab=out}
C {lab_pin.sym} 920 90 0 1 {name=l21 lab=out}
N 920 180 920 210 {lab=vss}
C {lab_pin.sym} 920 210 0 1 {name=l22 lab=vss}
N 880 150 840 150 {lab=in_b}
C {lab_pin.sym} 840 150 0 0 {name=l23 lab=in_b}
N 920 150 1000 150 {lab=vss}
C {lab_pin.sym} 1000 150 0 1 {name=l24 lab=vss}
T {3u/0.45u: as Min} 840 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 150 0 0 {name=Mskew
l=4u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 120 1370 90 {lab=out}
C {lab_pin.sym} 1370 90 0 1 {name=l25 lab=out}
N 1370 180 1370 210 {lab=vss}
C {lab_pin.sym} 1370 210 0 1 {name=l26 lab=vss}
N 1330 150 1290 150 {lab=out_b}
C {lab_pin.sym} 1290 150 0 0 {name=l27 lab=out_b}
N 1370 150 1450 150 {lab=vss}
C {lab_pin.sym} 1450 150 0 1 {name=l28 lab=vss}
T {0.3u/4u, gate out_b: pulls out low without dvdd, off while out is high} 1290 230 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1450 -250 0 0 {name=Cout_b
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X
}
N 1450 -280 1450 -310 {lab=vin}
C {lab_pin.sym} 1450 -310 0 1 {name=l29 lab=vin}
N 1450 -220 1450 -190 {lab=out_b}
C {lab_pin.sym} 1450 -190 0 1 {name=l30 lab=out_b}
T {75 fF to vin: out_b follows a vin ramp} 1390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -250 0 0 {name=Cout
model=cap_cmim
w=10u
l=10u
m=1
spiceprefix=X
}
N 2000 -280 2000 -310 {lab=out}
C {lab_pin.sym} 2000 -310 0 1 {name=l31 lab=out}
N 2000 -220 2000 -190 {lab=vss}
C {lab_pin.sym} 2000 -190 0 1 {name=l32 lab=vss}
T {150 fF to vss: out stays under 0.04 V in a 1 us vin ramp} 1940 -170 0 0 0.2 0.2 {}
