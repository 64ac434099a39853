v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Typed out by schematic/generate/sch_mode_logic.tcl; edit the script, not this file.} -400 -640 0 0 0.3 0.3 {}
T {Static hv CMOS gates on vin. off (en low or power_down high) goes to the bias alone. hold takes the switches and the soft} -400 -935 0 0 0.3 0.3 {}
T {start to their power-down state. It is asked for by off, and by low_vin unless pass on is admitted (admit_b low), so the} -400 -900 0 0 0.3 0.3 {}
T {lockout leaves the bias on. Pass on is admitted only with off_b and under_pass, and then hold is never asked for, so power} -400 -865 0 0 0.3 0.3 {}
T {down wins over every test mode. pass waits for hold to fall and hold_b waits for pass_b to rise, so v2 is never tied to vin} -400 -830 0 0 0.3 0.3 {}
T {and to vss at once, not even during an input edge. Each pair has one fixed solution for every input, so nothing is stored.} -400 -795 0 0 0.3 0.3 {}
T {tsel needs hold_b. With every input low, off and hold follow vin from about 0.85 V.} -400 -760 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=en}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=pass_on}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=atest_on}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=power_down}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=low_vin}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=under_pass}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vin}
C {iopin.sym} -400 -320 0 0 {name=p8 lab=vss}
C {opin.sym} -400 -280 0 0 {name=p9 lab=off}
C {opin.sym} -400 -240 0 0 {name=p10 lab=off_b}
C {opin.sym} -400 -200 0 0 {name=p11 lab=hold}
C {opin.sym} -400 -160 0 0 {name=p12 lab=hold_b}
C {opin.sym} -400 -120 0 0 {name=p13 lab=pass}
C {opin.sym} -400 -80 0 0 {name=p14 lab=v1_low}
C {opin.sym} -400 -40 0 0 {name=p15 lab=tsel}
C {opin.sym} -400 0 0 0 {name=p16 lab=tsel_b}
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
T {1u/0.45u: holds off_b low in a ramp, which keeps the hold_request pull-up on} 1290 230 0 0 0.2 0.2 {}
T {admit_b = nand(off_b, pass_on, under_pass)} 1740 -400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 -250 0 0 {name=Madmit_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 -280 1820 -310 {lab=vin}
C {lab_pin.sym} 1820 -310 0 1 {name=l33 lab=vin}
N 1820 -220 1820 -190 {lab=admit_b}
C {lab_pin.sym} 1820 -190 0 1 {name=l34 lab=admit_b}
N 1780 -250 1740 -250 {lab=off_b}
C {lab_pin.sym} 1740 -250 0 0 {name=l35 lab=off_b}
N 1820 -250 1900 -250 {lab=vin}
C {lab_pin.sym} 1900 -250 0 1 {name=l36 lab=vin}
T {0.6u/0.4u: as in the inverters} 1740 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -250 0 0 {name=Madmit_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 -280 2270 -310 {lab=vin}
C {lab_pin.sym} 2270 -310 0 1 {name=l37 lab=vin}
N 2270 -220 2270 -190 {lab=admit_b}
C {lab_pin.sym} 2270 -190 0 1 {name=l38 lab=admit_b}
N 2230 -250 2190 -250 {lab=pass_on}
C {lab_pin.sym} 2190 -250 0 0 {name=l39 lab=pass_on}
N 2270 -250 2350 -250 {lab=vin}
C {lab_pin.sym} 2350 -250 0 1 {name=l40 lab=vin}
T {0.6u/0.4u: as in the inverters} 2190 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 -250 0 0 {name=Madmit_b_pc
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 -280 2720 -310 {lab=vin}
C {lab_pin.sym} 2720 -310 0 1 {name=l41 lab=vin}
N 2720 -220 2720 -190 {lab=admit_b}
C {lab_pin.sym} 2720 -190 0 1 {name=l42 lab=admit_b}
N 2680 -250 2640 -250 {lab=under_pass}
C {lab_pin.sym} 2640 -250 0 0 {name=l43 lab=under_pass}
N 2720 -250 2800 -250 {lab=vin}
C {lab_pin.sym} 2800 -250 0 1 {name=l44 lab=vin}
T {0.6u/0.4u: as in the inverters} 2640 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=Madmit_b_na
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 120 1820 90 {lab=admit_b}
C {lab_pin.sym} 1820 90 0 1 {name=l45 lab=admit_b}
N 1820 180 1820 210 {lab=admit_b_mid_a}
C {lab_pin.sym} 1820 210 0 1 {name=l46 lab=admit_b_mid_a}
N 1780 150 1740 150 {lab=off_b}
C {lab_pin.sym} 1740 150 0 0 {name=l47 lab=off_b}
N 1820 150 1900 150 {lab=vss}
C {lab_pin.sym} 1900 150 0 1 {name=l48 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1740 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 400 0 0 {name=Madmit_b_nb
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 370 1820 340 {lab=admit_b_mid_a}
C {lab_pin.sym} 1820 340 0 1 {name=l49 lab=admit_b_mid_a}
N 1820 430 1820 460 {lab=admit_b_mid_b}
C {lab_pin.sym} 1820 460 0 1 {name=l50 lab=admit_b_mid_b}
N 1780 400 1740 400 {lab=pass_on}
C {lab_pin.sym} 1740 400 0 0 {name=l51 lab=pass_on}
N 1820 400 1900 400 {lab=vss}
C {lab_pin.sym} 1900 400 0 1 {name=l52 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1740 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 650 0 0 {name=Madmit_b_nc
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 620 1820 590 {lab=admit_b_mid_b}
C {lab_pin.sym} 1820 590 0 1 {name=l53 lab=admit_b_mid_b}
N 1820 680 1820 710 {lab=vss}
C {lab_pin.sym} 1820 710 0 1 {name=l54 lab=vss}
N 1780 650 1740 650 {lab=under_pass}
C {lab_pin.sym} 1740 650 0 0 {name=l55 lab=under_pass}
N 1820 650 1900 650 {lab=vss}
C {lab_pin.sym} 1900 650 0 1 {name=l56 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 1740 730 0 0 0.2 0.2 {}
T {locked_b = nand(low_vin, admit_b)} -60 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1150 0 0 {name=Mlocked_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 1120 20 1090 {lab=vin}
C {lab_pin.sym} 20 1090 0 1 {name=l57 lab=vin}
N 20 1180 20 1210 {lab=locked_b}
C {lab_pin.sym} 20 1210 0 1 {name=l58 lab=locked_b}
N -20 1150 -60 1150 {lab=low_vin}
C {lab_pin.sym} -60 1150 0 0 {name=l59 lab=low_vin}
N 20 1150 100 1150 {lab=vin}
C {lab_pin.sym} 100 1150 0 1 {name=l60 lab=vin}
T {0.6u/0.4u: as in the inverters} -60 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 1150 0 0 {name=Mlocked_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 1120 470 1090 {lab=vin}
C {lab_pin.sym} 470 1090 0 1 {name=l61 lab=vin}
N 470 1180 470 1210 {lab=locked_b}
C {lab_pin.sym} 470 1210 0 1 {name=l62 lab=locked_b}
N 430 1150 390 1150 {lab=admit_b}
C {lab_pin.sym} 390 1150 0 0 {name=l63 lab=admit_b}
N 470 1150 550 1150 {lab=vin}
C {lab_pin.sym} 550 1150 0 1 {name=l64 lab=vin}
T {0.6u/0.4u: as in the inverters} 390 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1550 0 0 {name=Mlocked_b_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1520 20 1490 {lab=locked_b}
C {lab_pin.sym} 20 1490 0 1 {name=l65 lab=locked_b}
N 20 1580 20 1610 {lab=locked_b_mid}
C {lab_pin.sym} 20 1610 0 1 {name=l66 lab=locked_b_mid}
N -20 1550 -60 1550 {lab=low_vin}
C {lab_pin.sym} -60 1550 0 0 {name=l67 lab=low_vin}
N 20 1550 100 1550 {lab=vss}
C {lab_pin.sym} 100 1550 0 1 {name=l68 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} -60 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1800 0 0 {name=Mlocked_b_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 1770 20 1740 {lab=locked_b_mid}
C {lab_pin.sym} 20 1740 0 1 {name=l69 lab=locked_b_mid}
N 20 1830 20 1860 {lab=vss}
C {lab_pin.sym} 20 1860 0 1 {name=l70 lab=vss}
N -20 1800 -60 1800 {lab=admit_b}
C {lab_pin.sym} -60 1800 0 0 {name=l71 lab=admit_b}
N 20 1800 100 1800 {lab=vss}
C {lab_pin.sym} 100 1800 0 1 {name=l72 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} -60 1880 0 0 0.2 0.2 {}
T {hold_request = nand(off_b, locked_b)} 840 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 1150 0 0 {name=Mhold_request_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 1120 920 1090 {lab=vin}
C {lab_pin.sym} 920 1090 0 1 {name=l73 lab=vin}
N 920 1180 920 1210 {lab=hold_request}
C {lab_pin.sym} 920 1210 0 1 {name=l74 lab=hold_request}
N 880 1150 840 1150 {lab=off_b}
C {lab_pin.sym} 840 1150 0 0 {name=l75 lab=off_b}
N 920 1150 1000 1150 {lab=vin}
C {lab_pin.sym} 1000 1150 0 1 {name=l76 lab=vin}
T {0.6u/0.4u: as in the inverters} 840 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 1150 0 0 {name=Mhold_request_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1370 1120 1370 1090 {lab=vin}
C {lab_pin.sym} 1370 1090 0 1 {name=l77 lab=vin}
N 1370 1180 1370 1210 {lab=hold_request}
C {lab_pin.sym} 1370 1210 0 1 {name=l78 lab=hold_request}
N 1330 1150 1290 1150 {lab=locked_b}
C {lab_pin.sym} 1290 1150 0 0 {name=l79 lab=locked_b}
N 1370 1150 1450 1150 {lab=vin}
C {lab_pin.sym} 1450 1150 0 1 {name=l80 lab=vin}
T {0.6u/0.4u: as in the inverters} 1290 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1550 0 0 {name=Mhold_request_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 1520 920 1490 {lab=hold_request}
C {lab_pin.sym} 920 1490 0 1 {name=l81 lab=hold_request}
N 920 1580 920 1610 {lab=hold_request_mid}
C {lab_pin.sym} 920 1610 0 1 {name=l82 lab=hold_request_mid}
N 880 1550 840 1550 {lab=off_b}
C {lab_pin.sym} 840 1550 0 0 {name=l83 lab=off_b}
N 920 1550 1000 1550 {lab=vss}
C {lab_pin.sym} 1000 1550 0 1 {name=l84 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 840 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 1800 0 0 {name=Mhold_request_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 920 1770 920 1740 {lab=hold_request_mid}
C {lab_pin.sym} 920 1740 0 1 {name=l85 lab=hold_request_mid}
N 920 1830 920 1860 {lab=vss}
C {lab_pin.sym} 920 1860 0 1 {name=l86 lab=vss}
N 880 1800 840 1800 {lab=locked_b}
C {lab_pin.sym} 840 1800 0 0 {name=l87 lab=locked_b}
N 920 1800 1000 1800 {lab=vss}
C {lab_pin.sym} 1000 1800 0 1 {name=l88 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 840 1880 0 0 0.2 0.2 {}
T {pass = nor(admit_b, hold)} 1740 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1150 0 0 {name=Mpass_pa
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 1120 1820 1090 {lab=vin}
C {lab_pin.sym} 1820 1090 0 1 {name=l89 lab=vin}
N 1820 1180 1820 1210 {lab=pass_mid}
C {lab_pin.sym} 1820 1210 0 1 {name=l90 lab=pass_mid}
N 1780 1150 1740 1150 {lab=admit_b}
C {lab_pin.sym} 1740 1150 0 0 {name=l91 lab=admit_b}
N 1820 1150 1900 1150 {lab=vin}
C {lab_pin.sym} 1900 1150 0 1 {name=l92 lab=vin}
T {1.2u/0.4u: the series pair acts as one 0.6u device} 1740 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 1550 0 0 {name=Mpass_pb
l=0.4u
w=1.2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 1520 1820 1490 {lab=pass_mid}
C {lab_pin.sym} 1820 1490 0 1 {name=l93 lab=pass_mid}
N 1820 1580 1820 1610 {lab=pass}
C {lab_pin.sym} 1820 1610 0 1 {name=l94 lab=pass}
N 1780 1550 1740 1550 {lab=hold}
C {lab_pin.sym} 1740 1550 0 0 {name=l95 lab=hold}
N 1820 1550 1900 1550 {lab=vin}
C {lab_pin.sym} 1900 1550 0 1 {name=l96 lab=vin}
T {1.2u/0.4u: the series pair acts as one 0.6u device} 1740 1630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 1900 0 0 {name=Mpass_na
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 1870 1820 1840 {lab=pass}
C {lab_pin.sym} 1820 1840 0 1 {name=l97 lab=pass}
N 1820 1930 1820 1960 {lab=vss}
C {lab_pin.sym} 1820 1960 0 1 {name=l98 lab=vss}
N 1780 1900 1740 1900 {lab=admit_b}
C {lab_pin.sym} 1740 1900 0 0 {name=l99 lab=admit_b}
N 1820 1900 1900 1900 {lab=vss}
C {lab_pin.sym} 1900 1900 0 1 {name=l100 lab=vss}
T {1u/0.45u: holds pass low against the edges of hold and empties the switch gate fast} 1740 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 1900 0 0 {name=Mpass_nb
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2270 1870 2270 1840 {lab=pass}
C {lab_pin.sym} 2270 1840 0 1 {name=l101 lab=pass}
N 2270 1930 2270 1960 {lab=vss}
C {lab_pin.sym} 2270 1960 0 1 {name=l102 lab=vss}
N 2230 1900 2190 1900 {lab=hold}
C {lab_pin.sym} 2190 1900 0 0 {name=l103 lab=hold}
N 2270 1900 2350 1900 {lab=vss}
C {lab_pin.sym} 2350 1900 0 1 {name=l104 lab=vss}
T {1u/0.45u: holds pass low against the edges of hold and empties the switch gate fast} 2190 1980 0 0 0.2 0.2 {}
T {pass_b = not pass} 2640 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2700 1150 0 0 {name=Mpass_b_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2720 1120 2720 1090 {lab=vin}
C {lab_pin.sym} 2720 1090 0 1 {name=l105 lab=vin}
N 2720 1180 2720 1210 {lab=pass_b}
C {lab_pin.sym} 2720 1210 0 1 {name=l106 lab=pass_b}
N 2680 1150 2640 1150 {lab=pass}
C {lab_pin.sym} 2640 1150 0 0 {name=l107 lab=pass}
N 2720 1150 2800 1150 {lab=vin}
C {lab_pin.sym} 2800 1150 0 1 {name=l108 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 2640 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 1550 0 0 {name=Mpass_b_n
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 2720 1520 2720 1490 {lab=pass_b}
C {lab_pin.sym} 2720 1490 0 1 {name=l109 lab=pass_b}
N 2720 1580 2720 1610 {lab=vss}
C {lab_pin.sym} 2720 1610 0 1 {name=l110 lab=vss}
N 2680 1550 2640 1550 {lab=pass}
C {lab_pin.sym} 2640 1550 0 0 {name=l111 lab=pass}
N 2720 1550 2800 1550 {lab=vss}
C {lab_pin.sym} 2800 1550 0 1 {name=l112 lab=vss}
T {2u/0.45u: a low threshold, so pass_b rises only once the pass switch is open} 2640 1630 0 0 0.2 0.2 {}
T {hold_b = nand(hold_request, pass_b)} -60 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2550 0 0 {name=Mhold_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 2520 20 2490 {lab=vin}
C {lab_pin.sym} 20 2490 0 1 {name=l113 lab=vin}
N 20 2580 20 2610 {lab=hold_b}
C {lab_pin.sym} 20 2610 0 1 {name=l114 lab=hold_b}
N -20 2550 -60 2550 {lab=hold_request}
C {lab_pin.sym} -60 2550 0 0 {name=l115 lab=hold_request}
N 20 2550 100 2550 {lab=vin}
C {lab_pin.sym} 100 2550 0 1 {name=l116 lab=vin}
T {0.6u/0.4u: as in the inverters} -60 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 2550 0 0 {name=Mhold_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 2520 470 2490 {lab=vin}
C {lab_pin.sym} 470 2490 0 1 {name=l117 lab=vin}
N 470 2580 470 2610 {lab=hold_b}
C {lab_pin.sym} 470 2610 0 1 {name=l118 lab=hold_b}
N 430 2550 390 2550 {lab=pass_b}
C {lab_pin.sym} 390 2550 0 0 {name=l119 lab=pass_b}
N 470 2550 550 2550 {lab=vin}
C {lab_pin.sym} 550 2550 0 1 {name=l120 lab=vin}
T {0.6u/0.4u: as in the inverters} 390 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2950 0 0 {name=Mhold_b_na
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 2920 20 2890 {lab=hold_b}
C {lab_pin.sym} 20 2890 0 1 {name=l121 lab=hold_b}
N 20 2980 20 3010 {lab=hold_b_mid}
C {lab_pin.sym} 20 3010 0 1 {name=l122 lab=hold_b_mid}
N -20 2950 -60 2950 {lab=hold_request}
C {lab_pin.sym} -60 2950 0 0 {name=l123 lab=hold_request}
N 20 2950 100 2950 {lab=vss}
C {lab_pin.sym} 100 2950 0 1 {name=l124 lab=vss}
T {2u/0.45u: the series pair acts as one 1u device, which holds hold_b low against the v2 switch gate in a ramp} -60 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3200 0 0 {name=Mhold_b_nb
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 3170 20 3140 {lab=hold_b_mid}
C {lab_pin.sym} 20 3140 0 1 {name=l125 lab=hold_b_mid}
N 20 3230 20 3260 {lab=vss}
C {lab_pin.sym} 20 3260 0 1 {name=l126 lab=vss}
N -20 3200 -60 3200 {lab=pass_b}
C {lab_pin.sym} -60 3200 0 0 {name=l127 lab=pass_b}
N 20 3200 100 3200 {lab=vss}
C {lab_pin.sym} 100 3200 0 1 {name=l128 lab=vss}
T {2u/0.45u: as Mhold_b_na} -60 3280 0 0 0.2 0.2 {}
T {hold = not hold_b} 1290 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 2550 0 0 {name=Mhold_p
l=0.4u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1370 2520 1370 2490 {lab=vin}
C {lab_pin.sym} 1370 2490 0 1 {name=l129 lab=vin}
N 1370 2580 1370 2610 {lab=hold}
C {lab_pin.sym} 1370 2610 0 1 {name=l130 lab=hold}
N 1330 2550 1290 2550 {lab=hold_b}
C {lab_pin.sym} 1290 2550 0 0 {name=l131 lab=hold_b}
N 1370 2550 1450 2550 {lab=vin}
C {lab_pin.sym} 1450 2550 0 1 {name=l132 lab=vin}
T {2u/0.4u: hold follows vin as off does, into the soft start's 68 fF} 1290 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1350 2950 0 0 {name=Mhold_n
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1370 2920 1370 2890 {lab=hold}
C {lab_pin.sym} 1370 2890 0 1 {name=l133 lab=hold}
N 1370 2980 1370 3010 {lab=vss}
C {lab_pin.sym} 1370 3010 0 1 {name=l134 lab=vss}
N 1330 2950 1290 2950 {lab=hold_b}
C {lab_pin.sym} 1290 2950 0 0 {name=l135 lab=hold_b}
N 1370 2950 1450 2950 {lab=vss}
C {lab_pin.sym} 1450 2950 0 1 {name=l136 lab=vss}
T {1u/0.45u: half the PMOS width, as in the other inverters} 1290 3030 0 0 0.2 0.2 {}
T {v1_low = nand(hold_b, pass_b)} 1740 2400 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 2550 0 0 {name=Mv1_low_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 2520 1820 2490 {lab=vin}
C {lab_pin.sym} 1820 2490 0 1 {name=l137 lab=vin}
N 1820 2580 1820 2610 {lab=v1_low}
C {lab_pin.sym} 1820 2610 0 1 {name=l138 lab=v1_low}
N 1780 2550 1740 2550 {lab=hold_b}
C {lab_pin.sym} 1740 2550 0 0 {name=l139 lab=hold_b}
N 1820 2550 1900 2550 {lab=vin}
C {lab_pin.sym} 1900 2550 0 1 {name=l140 lab=vin}
T {0.6u/0.4u: as in the inverters} 1740 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 2550 0 0 {name=Mv1_low_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 2270 2520 2270 2490 {lab=vin}
C {lab_pin.sym} 2270 2490 0 1 {name=l141 lab=vin}
N 2270 2580 2270 2610 {lab=v1_low}
C {lab_pin.sym} 2270 2610 0 1 {name=l142 lab=v1_low}
N 2230 2550 2190 2550 {lab=pass_b}
C {lab_pin.sym} 2190 2550 0 0 {name=l143 lab=pass_b}
N 2270 2550 2350 2550 {lab=vin}
C {lab_pin.sym} 2350 2550 0 1 {name=l144 lab=vin}
T {0.6u/0.4u: as in the inverters} 2190 2630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 2950 0 0 {name=Mv1_low_na
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 2920 1820 2890 {lab=v1_low}
C {lab_pin.sym} 1820 2890 0 1 {name=l145 lab=v1_low}
N 1820 2980 1820 3010 {lab=v1_low_mid}
C {lab_pin.sym} 1820 3010 0 1 {name=l146 lab=v1_low_mid}
N 1780 2950 1740 2950 {lab=hold_b}
C {lab_pin.sym} 1740 2950 0 0 {name=l147 lab=hold_b}
N 1820 2950 1900 2950 {lab=vss}
C {lab_pin.sym} 1900 2950 0 1 {name=l148 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 1740 3030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 3200 0 0 {name=Mv1_low_nb
l=0.45u
w=0.6u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 3170 1820 3140 {lab=v1_low_mid}
C {lab_pin.sym} 1820 3140 0 1 {name=l149 lab=v1_low_mid}
N 1820 3230 1820 3260 {lab=vss}
C {lab_pin.sym} 1820 3260 0 1 {name=l150 lab=vss}
N 1780 3200 1740 3200 {lab=pass_b}
C {lab_pin.sym} 1740 3200 0 0 {name=l151 lab=pass_b}
N 1820 3200 1900 3200 {lab=vss}
C {lab_pin.sym} 1900 3200 0 1 {name=l152 lab=vss}
T {0.6u/0.45u: the series pair acts as one 0.3u device} 1740 3280 0 0 0.2 0.2 {}
T {pass_on_b = not pass_on} -60 3800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3950 0 0 {name=Mpass_on_b_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 20 3920 20 3890 {lab=vin}
C {lab_pin.sym} 20 3890 0 1 {name=l153 lab=vin}
N 20 3980 20 4010 {lab=pass_on_b}
C {lab_pin.sym} 20 4010 0 1 {name=l154 lab=pass_on_b}
N -20 3950 -60 3950 {lab=pass_on}
C {lab_pin.sym} -60 3950 0 0 {name=l155 lab=pass_on}
N 20 3950 100 3950 {lab=vin}
C {lab_pin.sym} 100 3950 0 1 {name=l156 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} -60 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 4350 0 0 {name=Mpass_on_b_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 20 4320 20 4290 {lab=pass_on_b}
C {lab_pin.sym} 20 4290 0 1 {name=l157 lab=pass_on_b}
N 20 4380 20 4410 {lab=vss}
C {lab_pin.sym} 20 4410 0 1 {name=l158 lab=vss}
N -20 4350 -60 4350 {lab=pass_on}
C {lab_pin.sym} -60 4350 0 0 {name=l159 lab=pass_on}
N 20 4350 100 4350 {lab=vss}
C {lab_pin.sym} 100 4350 0 1 {name=l160 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} -60 4430 0 0 0.2 0.2 {}
T {tsel_b = nand(hold_b, atest_on, pass_on_b)} 390 3800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 3950 0 0 {name=Mtsel_b_pa
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 470 3920 470 3890 {lab=vin}
C {lab_pin.sym} 470 3890 0 1 {name=l161 lab=vin}
N 470 3980 470 4010 {lab=tsel_b}
C {lab_pin.sym} 470 4010 0 1 {name=l162 lab=tsel_b}
N 430 3950 390 3950 {lab=hold_b}
C {lab_pin.sym} 390 3950 0 0 {name=l163 lab=hold_b}
N 470 3950 550 3950 {lab=vin}
C {lab_pin.sym} 550 3950 0 1 {name=l164 lab=vin}
T {0.6u/0.4u: as in the inverters} 390 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 3950 0 0 {name=Mtsel_b_pb
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 920 3920 920 3890 {lab=vin}
C {lab_pin.sym} 920 3890 0 1 {name=l165 lab=vin}
N 920 3980 920 4010 {lab=tsel_b}
C {lab_pin.sym} 920 4010 0 1 {name=l166 lab=tsel_b}
N 880 3950 840 3950 {lab=atest_on}
C {lab_pin.sym} 840 3950 0 0 {name=l167 lab=atest_on}
N 920 3950 1000 3950 {lab=vin}
C {lab_pin.sym} 1000 3950 0 1 {name=l168 lab=vin}
T {0.6u/0.4u: as in the inverters} 840 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1350 3950 0 0 {name=Mtsel_b_pc
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1370 3920 1370 3890 {lab=vin}
C {lab_pin.sym} 1370 3890 0 1 {name=l169 lab=vin}
N 1370 3980 1370 4010 {lab=tsel_b}
C {lab_pin.sym} 1370 4010 0 1 {name=l170 lab=tsel_b}
N 1330 3950 1290 3950 {lab=pass_on_b}
C {lab_pin.sym} 1290 3950 0 0 {name=l171 lab=pass_on_b}
N 1370 3950 1450 3950 {lab=vin}
C {lab_pin.sym} 1450 3950 0 1 {name=l172 lab=vin}
T {0.6u/0.4u: as in the inverters} 1290 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 4350 0 0 {name=Mtsel_b_na
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 4320 470 4290 {lab=tsel_b}
C {lab_pin.sym} 470 4290 0 1 {name=l173 lab=tsel_b}
N 470 4380 470 4410 {lab=tsel_b_mid_a}
C {lab_pin.sym} 470 4410 0 1 {name=l174 lab=tsel_b_mid_a}
N 430 4350 390 4350 {lab=hold_b}
C {lab_pin.sym} 390 4350 0 0 {name=l175 lab=hold_b}
N 470 4350 550 4350 {lab=vss}
C {lab_pin.sym} 550 4350 0 1 {name=l176 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 390 4430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 4600 0 0 {name=Mtsel_b_nb
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 4570 470 4540 {lab=tsel_b_mid_a}
C {lab_pin.sym} 470 4540 0 1 {name=l177 lab=tsel_b_mid_a}
N 470 4630 470 4660 {lab=tsel_b_mid_b}
C {lab_pin.sym} 470 4660 0 1 {name=l178 lab=tsel_b_mid_b}
N 430 4600 390 4600 {lab=atest_on}
C {lab_pin.sym} 390 4600 0 0 {name=l179 lab=atest_on}
N 470 4600 550 4600 {lab=vss}
C {lab_pin.sym} 550 4600 0 1 {name=l180 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 390 4680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 4850 0 0 {name=Mtsel_b_nc
l=0.45u
w=0.9u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 470 4820 470 4790 {lab=tsel_b_mid_b}
C {lab_pin.sym} 470 4790 0 1 {name=l181 lab=tsel_b_mid_b}
N 470 4880 470 4910 {lab=vss}
C {lab_pin.sym} 470 4910 0 1 {name=l182 lab=vss}
N 430 4850 390 4850 {lab=pass_on_b}
C {lab_pin.sym} 390 4850 0 0 {name=l183 lab=pass_on_b}
N 470 4850 550 4850 {lab=vss}
C {lab_pin.sym} 550 4850 0 1 {name=l184 lab=vss}
T {0.9u/0.45u: the series three act as one 0.3u device} 390 4930 0 0 0.2 0.2 {}
T {tsel = not tsel_b} 1740 3800 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1800 3950 0 0 {name=Mtsel_p
l=0.4u
w=0.6u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
N 1820 3920 1820 3890 {lab=vin}
C {lab_pin.sym} 1820 3890 0 1 {name=l185 lab=vin}
N 1820 3980 1820 4010 {lab=tsel}
C {lab_pin.sym} 1820 4010 0 1 {name=l186 lab=tsel}
N 1780 3950 1740 3950 {lab=tsel_b}
C {lab_pin.sym} 1740 3950 0 0 {name=l187 lab=tsel_b}
N 1820 3950 1900 3950 {lab=vin}
C {lab_pin.sym} 1900 3950 0 1 {name=l188 lab=vin}
T {0.6u/0.4u: twice the NMOS width, near mid-rail threshold} 1740 4030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 4350 0 0 {name=Mtsel_n
l=0.45u
w=0.3u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
N 1820 4320 1820 4290 {lab=tsel}
C {lab_pin.sym} 1820 4290 0 1 {name=l189 lab=tsel}
N 1820 4380 1820 4410 {lab=vss}
C {lab_pin.sym} 1820 4410 0 1 {name=l190 lab=vss}
N 1780 4350 1740 4350 {lab=tsel_b}
C {lab_pin.sym} 1740 4350 0 0 {name=l191 lab=tsel_b}
N 1820 4350 1900 4350 {lab=vss}
C {lab_pin.sym} 1900 4350 0 1 {name=l192 lab=vss}
T {0.3u/0.45u: minimum hv NMOS, leakage only} 1740 4430 0 0 0.2 0.2 {}
