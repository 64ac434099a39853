v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schematic/generate/sch_mode_logic.tcl; edit the script, not this file.} -400 -640 0 0 0.3 0.3 {}
T {Static hv CMOS gates on vin. Power down wins over every test mode because pass and tsel both need off_b (en and not} -400 -760 0 0 0.3 0.3 {}
T {power_down), so v2 is never tied to vin and to vss at once. With every input low, off follows vin from about 0.85 V.} -400 -725 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=pass_on}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=atest_on}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=power_down}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vin}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {opin.sym} -400 -360 0 0 {name=p7 lab=off}
C {opin.sym} -400 -320 0 0 {name=p8 lab=off_b}
C {opin.sym} -400 -280 0 0 {name=p9 lab=pass}
C {opin.sym} -400 -240 0 0 {name=p10 lab=v1_low}
C {opin.sym} -400 -200 0 0 {name=p11 lab=tsel}
C {opin.sym} -400 -160 0 0 {name=p12 lab=tsel_b}
T {pd_b = not power_down} -60 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -250 0 0 {name=Mpd_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 -280 20 -310 {lab=vin}
C {lab_pin.sym} 20 -310 0 1 {name=l1 lab=vin}
N 20 -220 20 -190 {lab=pd_b}
C {lab_pin.sym} 20 -190 0 1 {name=l2 lab=pd_b}
N -20 -250 -60 -250 {lab=power_down}
C {lab_pin.sym} -60 -250 0 0 {name=l3 lab=power_down}
N 20 -250 100 -250 {lab=vin}
C {lab_pin.sym} 100 -250 0 1 {name=l4 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} -60 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Mpd_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 120 20 90 {lab=pd_b}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=pd_b}
N 20 180 20 210 {lab=vss}
C {lab_pin.sym} 20 210 0 1 {name=l6 lab=vss}
N -20 150 -60 150 {lab=power_down}
C {lab_pin.sym} -60 150 0 0 {name=l7 lab=power_down}
N 20 150 100 150 {lab=vss}
C {lab_pin.sym} 100 150 0 1 {name=l8 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} -60 230 0 0 0.2 0.2 {}
T {off = nand(en, pd_b)} 390 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -250 0 0 {name=Moff_pa
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 -280 470 -310 {lab=vin}
C {lab_pin.sym} 470 -310 0 1 {name=l9 lab=vin}
N 470 -220 470 -190 {lab=off}
C {lab_pin.sym} 470 -190 0 1 {name=l10 lab=off}
N 430 -250 390 -250 {lab=en}
C {lab_pin.sym} 390 -250 0 0 {name=l11 lab=en}
N 470 -250 550 -250 {lab=vin}
C {lab_pin.sym} 550 -250 0 1 {name=l12 lab=vin}
T {2u/0.4u: off follows vin from about 0.85 V in a 1 us ramp} 390 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -250 0 0 {name=Moff_pb
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 -280 920 -310 {lab=vin}
C {lab_pin.sym} 920 -310 0 1 {name=l13 lab=vin}
N 920 -220 920 -190 {lab=off}
C {lab_pin.sym} 920 -190 0 1 {name=l14 lab=off}
N 880 -250 840 -250 {lab=pd_b}
C {lab_pin.sym} 840 -250 0 0 {name=l15 lab=pd_b}
N 920 -250 1000 -250 {lab=vin}
C {lab_pin.sym} 1000 -250 0 1 {name=l16 lab=vin}
T {2u/0.4u: as Moff_pa} 840 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 150 0 0 {name=Moff_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 120 470 90 {lab=off}
C {lab_pin.sym} 470 90 0 1 {name=l17 lab=off}
N 470 180 470 210 {lab=off_mid}
C {lab_pin.sym} 470 210 0 1 {name=l18 lab=off_mid}
N 430 150 390 150 {lab=en}
C {lab_pin.sym} 390 150 0 0 {name=l19 lab=en}
N 470 150 550 150 {lab=vss}
C {lab_pin.sym} 550 150 0 1 {name=l20 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 390 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 400 0 0 {name=Moff_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 370 470 340 {lab=off_mid}
C {lab_pin.sym} 470 340 0 1 {name=l21 lab=off_mid}
N 470 430 470 460 {lab=vss}
C {lab_pin.sym} 470 460 0 1 {name=l22 lab=vss}
N 430 400 390 400 {lab=pd_b}
C {lab_pin.sym} 390 400 0 0 {name=l23 lab=pd_b}
N 470 400 550 400 {lab=vss}
C {lab_pin.sym} 550 400 0 1 {name=l24 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 390 480 0 0 0.2 0.2 {}
T {off_b = not off} 1290 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 -250 0 0 {name=Moff_b_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1370 -280 1370 -310 {lab=vin}
C {lab_pin.sym} 1370 -310 0 1 {name=l25 lab=vin}
N 1370 -220 1370 -190 {lab=off_b}
C {lab_pin.sym} 1370 -190 0 1 {name=l26 lab=off_b}
N 1330 -250 1290 -250 {lab=off}
C {lab_pin.sym} 1290 -250 0 0 {name=l27 lab=off}
N 1370 -250 1450 -250 {lab=vin}
C {lab_pin.sym} 1450 -250 0 1 {name=l28 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 1290 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 150 0 0 {name=Moff_b_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 120 1370 90 {lab=off_b}
C {lab_pin.sym} 1370 90 0 1 {name=l29 lab=off_b}
N 1370 180 1370 210 {lab=vss}
C {lab_pin.sym} 1370 210 0 1 {name=l30 lab=vss}
N 1330 150 1290 150 {lab=off}
C {lab_pin.sym} 1290 150 0 0 {name=l31 lab=off}
N 1370 150 1450 150 {lab=vss}
C {lab_pin.sym} 1450 150 0 1 {name=l32 lab=vss}
T {1u/0.45u: holds off_b low against the v2 switch gate in a ramp} 1290 230 0 0 0.2 0.2 {}
T {pass_b = nand(off_b, pass_on)} 1740 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=Mpass_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 -280 1820 -310 {lab=vin}
C {lab_pin.sym} 1820 -310 0 1 {name=l33 lab=vin}
N 1820 -220 1820 -190 {lab=pass_b}
C {lab_pin.sym} 1820 -190 0 1 {name=l34 lab=pass_b}
N 1780 -250 1740 -250 {lab=off_b}
C {lab_pin.sym} 1740 -250 0 0 {name=l35 lab=off_b}
N 1820 -250 1900 -250 {lab=vin}
C {lab_pin.sym} 1900 -250 0 1 {name=l36 lab=vin}
T {0.6u/0.4u: as in the inverters} 1740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -250 0 0 {name=Mpass_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 -280 2270 -310 {lab=vin}
C {lab_pin.sym} 2270 -310 0 1 {name=l37 lab=vin}
N 2270 -220 2270 -190 {lab=pass_b}
C {lab_pin.sym} 2270 -190 0 1 {name=l38 lab=pass_b}
N 2230 -250 2190 -250 {lab=pass_on}
C {lab_pin.sym} 2190 -250 0 0 {name=l39 lab=pass_on}
N 2270 -250 2350 -250 {lab=vin}
C {lab_pin.sym} 2350 -250 0 1 {name=l40 lab=vin}
T {0.6u/0.4u: as in the inverters} 2190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=Mpass_b_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 120 1820 90 {lab=pass_b}
C {lab_pin.sym} 1820 90 0 1 {name=l41 lab=pass_b}
N 1820 180 1820 210 {lab=pass_b_mid}
C {lab_pin.sym} 1820 210 0 1 {name=l42 lab=pass_b_mid}
N 1780 150 1740 150 {lab=off_b}
C {lab_pin.sym} 1740 150 0 0 {name=l43 lab=off_b}
N 1820 150 1900 150 {lab=vss}
C {lab_pin.sym} 1900 150 0 1 {name=l44 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=Mpass_b_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 370 1820 340 {lab=pass_b_mid}
C {lab_pin.sym} 1820 340 0 1 {name=l45 lab=pass_b_mid}
N 1820 430 1820 460 {lab=vss}
C {lab_pin.sym} 1820 460 0 1 {name=l46 lab=vss}
N 1780 400 1740 400 {lab=pass_on}
C {lab_pin.sym} 1740 400 0 0 {name=l47 lab=pass_on}
N 1820 400 1900 400 {lab=vss}
C {lab_pin.sym} 1900 400 0 1 {name=l48 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 1740 480 0 0 0.2 0.2 {}
T {pass = not pass_b} 2640 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=Mpass_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 -280 2720 -310 {lab=vin}
C {lab_pin.sym} 2720 -310 0 1 {name=l49 lab=vin}
N 2720 -220 2720 -190 {lab=pass}
C {lab_pin.sym} 2720 -190 0 1 {name=l50 lab=pass}
N 2680 -250 2640 -250 {lab=pass_b}
C {lab_pin.sym} 2640 -250 0 0 {name=l51 lab=pass_b}
N 2720 -250 2800 -250 {lab=vin}
C {lab_pin.sym} 2800 -250 0 1 {name=l52 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 2640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 150 0 0 {name=Mpass_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 120 2720 90 {lab=pass}
C {lab_pin.sym} 2720 90 0 1 {name=l53 lab=pass}
N 2720 180 2720 210 {lab=vss}
C {lab_pin.sym} 2720 210 0 1 {name=l54 lab=vss}
N 2680 150 2640 150 {lab=pass_b}
C {lab_pin.sym} 2640 150 0 0 {name=l55 lab=pass_b}
N 2720 150 2800 150 {lab=vss}
C {lab_pin.sym} 2800 150 0 1 {name=l56 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} 2640 230 0 0 0.2 0.2 {}
T {v1_low = nand(off_b, pass_b)} -60 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1150 0 0 {name=Mv1_low_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1120 20 1090 {lab=vin}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=vin}
N 20 1180 20 1210 {lab=v1_low}
C {lab_pin.sym} 20 1210 0 1 {name=l58 lab=v1_low}
N -20 1150 -60 1150 {lab=off_b}
C {lab_pin.sym} -60 1150 0 0 {name=l59 lab=off_b}
N 20 1150 100 1150 {lab=vin}
C {lab_pin.sym} 100 1150 0 1 {name=l60 lab=vin}
T {0.6u/0.4u: as in the inverters} -60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1150 0 0 {name=Mv1_low_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 1120 470 1090 {lab=vin}
C {lab_pin.sym} 470 1090 0 1 {name=l61 lab=vin}
N 470 1180 470 1210 {lab=v1_low}
C {lab_pin.sym} 470 1210 0 1 {name=l62 lab=v1_low}
N 430 1150 390 1150 {lab=pass_b}
C {lab_pin.sym} 390 1150 0 0 {name=l63 lab=pass_b}
N 470 1150 550 1150 {lab=vin}
C {lab_pin.sym} 550 1150 0 1 {name=l64 lab=vin}
T {0.6u/0.4u: as in the inverters} 390 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=Mv1_low_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1520 20 1490 {lab=v1_low}
C {lab_pin.sym} 20 1490 0 1 {name=l65 lab=v1_low}
N 20 1580 20 1610 {lab=v1_low_mid}
C {lab_pin.sym} 20 1610 0 1 {name=l66 lab=v1_low_mid}
N -20 1550 -60 1550 {lab=off_b}
C {lab_pin.sym} -60 1550 0 0 {name=l67 lab=off_b}
N 20 1550 100 1550 {lab=vss}
C {lab_pin.sym} 100 1550 0 1 {name=l68 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} -60 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mv1_low_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1770 20 1740 {lab=v1_low_mid}
C {lab_pin.sym} 20 1740 0 1 {name=l69 lab=v1_low_mid}
N 20 1830 20 1860 {lab=vss}
C {lab_pin.sym} 20 1860 0 1 {name=l70 lab=vss}
N -20 1800 -60 1800 {lab=pass_b}
C {lab_pin.sym} -60 1800 0 0 {name=l71 lab=pass_b}
N 20 1800 100 1800 {lab=vss}
C {lab_pin.sym} 100 1800 0 1 {name=l72 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} -60 1880 0 0 0.2 0.2 {}
T {pass_on_b = not pass_on} 840 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1150 0 0 {name=Mpass_on_b_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 1120 920 1090 {lab=vin}
C {lab_pin.sym} 920 1090 0 1 {name=l73 lab=vin}
N 920 1180 920 1210 {lab=pass_on_b}
C {lab_pin.sym} 920 1210 0 1 {name=l74 lab=pass_on_b}
N 880 1150 840 1150 {lab=pass_on}
C {lab_pin.sym} 840 1150 0 0 {name=l75 lab=pass_on}
N 920 1150 1000 1150 {lab=vin}
C {lab_pin.sym} 1000 1150 0 1 {name=l76 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1550 0 0 {name=Mpass_on_b_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 1520 920 1490 {lab=pass_on_b}
C {lab_pin.sym} 920 1490 0 1 {name=l77 lab=pass_on_b}
N 920 1580 920 1610 {lab=vss}
C {lab_pin.sym} 920 1610 0 1 {name=l78 lab=vss}
N 880 1550 840 1550 {lab=pass_on}
C {lab_pin.sym} 840 1550 0 0 {name=l79 lab=pass_on}
N 920 1550 1000 1550 {lab=vss}
C {lab_pin.sym} 1000 1550 0 1 {name=l80 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} 840 1630 0 0 0.2 0.2 {}
T {tsel_b = nand(off_b, atest_on, pass_on_b)} 1290 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1150 0 0 {name=Mtsel_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1370 1120 1370 1090 {lab=vin}
C {lab_pin.sym} 1370 1090 0 1 {name=l81 lab=vin}
N 1370 1180 1370 1210 {lab=tsel_b}
C {lab_pin.sym} 1370 1210 0 1 {name=l82 lab=tsel_b}
N 1330 1150 1290 1150 {lab=off_b}
C {lab_pin.sym} 1290 1150 0 0 {name=l83 lab=off_b}
N 1370 1150 1450 1150 {lab=vin}
C {lab_pin.sym} 1450 1150 0 1 {name=l84 lab=vin}
T {0.6u/0.4u: as in the inverters} 1290 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1150 0 0 {name=Mtsel_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 1120 1820 1090 {lab=vin}
C {lab_pin.sym} 1820 1090 0 1 {name=l85 lab=vin}
N 1820 1180 1820 1210 {lab=tsel_b}
C {lab_pin.sym} 1820 1210 0 1 {name=l86 lab=tsel_b}
N 1780 1150 1740 1150 {lab=atest_on}
C {lab_pin.sym} 1740 1150 0 0 {name=l87 lab=atest_on}
N 1820 1150 1900 1150 {lab=vin}
C {lab_pin.sym} 1900 1150 0 1 {name=l88 lab=vin}
T {0.6u/0.4u: as in the inverters} 1740 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 1150 0 0 {name=Mtsel_b_pc
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 1120 2270 1090 {lab=vin}
C {lab_pin.sym} 2270 1090 0 1 {name=l89 lab=vin}
N 2270 1180 2270 1210 {lab=tsel_b}
C {lab_pin.sym} 2270 1210 0 1 {name=l90 lab=tsel_b}
N 2230 1150 2190 1150 {lab=pass_on_b}
C {lab_pin.sym} 2190 1150 0 0 {name=l91 lab=pass_on_b}
N 2270 1150 2350 1150 {lab=vin}
C {lab_pin.sym} 2350 1150 0 1 {name=l92 lab=vin}
T {0.6u/0.4u: as in the inverters} 2190 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 1550 0 0 {name=Mtsel_b_na
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 1520 1370 1490 {lab=tsel_b}
C {lab_pin.sym} 1370 1490 0 1 {name=l93 lab=tsel_b}
N 1370 1580 1370 1610 {lab=tsel_b_mid_a}
C {lab_pin.sym} 1370 1610 0 1 {name=l94 lab=tsel_b_mid_a}
N 1330 1550 1290 1550 {lab=off_b}
C {lab_pin.sym} 1290 1550 0 0 {name=l95 lab=off_b}
N 1370 1550 1450 1550 {lab=vss}
C {lab_pin.sym} 1450 1550 0 1 {name=l96 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1290 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 1800 0 0 {name=Mtsel_b_nb
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 1770 1370 1740 {lab=tsel_b_mid_a}
C {lab_pin.sym} 1370 1740 0 1 {name=l97 lab=tsel_b_mid_a}
N 1370 1830 1370 1860 {lab=tsel_b_mid_b}
C {lab_pin.sym} 1370 1860 0 1 {name=l98 lab=tsel_b_mid_b}
N 1330 1800 1290 1800 {lab=atest_on}
C {lab_pin.sym} 1290 1800 0 0 {name=l99 lab=atest_on}
N 1370 1800 1450 1800 {lab=vss}
C {lab_pin.sym} 1450 1800 0 1 {name=l100 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1290 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 2050 0 0 {name=Mtsel_b_nc
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 2020 1370 1990 {lab=tsel_b_mid_b}
C {lab_pin.sym} 1370 1990 0 1 {name=l101 lab=tsel_b_mid_b}
N 1370 2080 1370 2110 {lab=vss}
C {lab_pin.sym} 1370 2110 0 1 {name=l102 lab=vss}
N 1330 2050 1290 2050 {lab=pass_on_b}
C {lab_pin.sym} 1290 2050 0 0 {name=l103 lab=pass_on_b}
N 1370 2050 1450 2050 {lab=vss}
C {lab_pin.sym} 1450 2050 0 1 {name=l104 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1290 2130 0 0 0.2 0.2 {}
T {tsel = not tsel_b} 2640 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1150 0 0 {name=Mtsel_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 1120 2720 1090 {lab=vin}
C {lab_pin.sym} 2720 1090 0 1 {name=l105 lab=vin}
N 2720 1180 2720 1210 {lab=tsel}
C {lab_pin.sym} 2720 1210 0 1 {name=l106 lab=tsel}
N 2680 1150 2640 1150 {lab=tsel_b}
C {lab_pin.sym} 2640 1150 0 0 {name=l107 lab=tsel_b}
N 2720 1150 2800 1150 {lab=vin}
C {lab_pin.sym} 2800 1150 0 1 {name=l108 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 2640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1550 0 0 {name=Mtsel_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 1520 2720 1490 {lab=tsel}
C {lab_pin.sym} 2720 1490 0 1 {name=l109 lab=tsel}
N 2720 1580 2720 1610 {lab=vss}
C {lab_pin.sym} 2720 1610 0 1 {name=l110 lab=vss}
N 2680 1550 2640 1550 {lab=tsel_b}
C {lab_pin.sym} 2640 1550 0 0 {name=l111 lab=tsel_b}
N 2720 1550 2800 1550 {lab=vss}
C {lab_pin.sym} 2800 1550 0 1 {name=l112 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} 2640 1630 0 0 0.2 0.2 {}
