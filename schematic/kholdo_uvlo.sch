v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {UNDER-VOLTAGE LOCKOUT AND PASS LEVEL} -200 -760 0 0 0.3 0.3 {}
T {Without tail current each output reads its own safe state: low_vin reads vin low, and under_pass reads above the pass level, so pass on waits for the bias.} -200 -720 0 0 0.25 0.25 {}
C {iopin.sym} -160 -640 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -610 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -580 0 0 {name=p3 lab=vref}
C {ipin.sym} -160 -550 0 0 {name=p4 lab=off_b}
C {ipin.sym} -160 -520 0 0 {name=p5 lab=nbias}
C {opin.sym} -80 -640 0 0 {name=p6 lab=low_vin}
C {opin.sym} -80 -610 0 0 {name=p7 lab=under_pass}
C {sg13g2_pr/rhigh.sym} 0 -400 0 0 {name=RPASSHYS w=0.5e-6 l=13.87e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=vin}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=ph}
T {pass-level hysteresis} 0 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 100 -400 0 0 {name=RTOP1 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 -430 0 0 {name=l3 lab=ph}
C {lab_pin.sym} 100 -370 0 0 {name=l4 lab=t1}
T {upper leg} 100 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 -400 0 0 {name=RTOP2 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -430 0 0 {name=l5 lab=t1}
C {lab_pin.sym} 200 -370 0 0 {name=l6 lab=t2}
C {sg13g2_pr/rhigh.sym} 300 -400 0 0 {name=RTOP3 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -430 0 0 {name=l7 lab=t2}
C {lab_pin.sym} 300 -370 0 0 {name=l8 lab=t3}
C {sg13g2_pr/rhigh.sym} 400 -400 0 0 {name=RTOP4 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -430 0 0 {name=l9 lab=t3}
C {lab_pin.sym} 400 -370 0 0 {name=l10 lab=t4}
C {sg13g2_pr/rhigh.sym} 500 -400 0 0 {name=RTOP5 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 -430 0 0 {name=l11 lab=t4}
C {lab_pin.sym} 500 -370 0 0 {name=l12 lab=t5}
C {sg13g2_pr/rhigh.sym} 600 -400 0 0 {name=RTOP6 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -430 0 0 {name=l13 lab=t5}
C {lab_pin.sym} 600 -370 0 0 {name=l14 lab=t6}
C {sg13g2_pr/rhigh.sym} 700 -400 0 0 {name=RTOP7 w=0.5e-6 l=82.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 -430 0 0 {name=l15 lab=t6}
C {lab_pin.sym} 700 -370 0 0 {name=l16 lab=tap2}
C {sg13g2_pr/rhigh.sym} 800 -400 0 0 {name=RMID1 w=0.5e-6 l=55.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -430 0 0 {name=l17 lab=tap2}
C {lab_pin.sym} 800 -370 0 0 {name=l18 lab=m1}
T {tap2 to tap1 sets the pass level} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 900 -400 0 0 {name=RMID2 w=0.5e-6 l=55.3e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -430 0 0 {name=l19 lab=m1}
C {lab_pin.sym} 900 -370 0 0 {name=l20 lab=tap1}
C {sg13g2_pr/rhigh.sym} 1000 -400 0 0 {name=RBOT1 w=0.5e-6 l=78.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -430 0 0 {name=l21 lab=tap1}
C {lab_pin.sym} 1000 -370 0 0 {name=l22 lab=b1}
T {lower leg} 1000 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1100 -400 0 0 {name=RBOT2 w=0.5e-6 l=78.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 -430 0 0 {name=l23 lab=b1}
C {lab_pin.sym} 1100 -370 0 0 {name=l24 lab=b2}
C {sg13g2_pr/rhigh.sym} 1200 -400 0 0 {name=RBOT3 w=0.5e-6 l=78.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -430 0 0 {name=l25 lab=b2}
C {lab_pin.sym} 1200 -370 0 0 {name=l26 lab=b3}
C {sg13g2_pr/rhigh.sym} 1300 -400 0 0 {name=RBOT4 w=0.5e-6 l=78.25e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 0 {name=l27 lab=b3}
C {lab_pin.sym} 1300 -370 0 0 {name=l28 lab=hys}
C {sg13g2_pr/rhigh.sym} 1400 -400 0 0 {name=RHYS w=0.5e-6 l=15.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 -430 0 0 {name=l29 lab=hys}
C {lab_pin.sym} 1400 -370 0 0 {name=l30 lab=foot}
T {lockout hysteresis} 1400 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -400 0 0 {name=MHYS l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 0 {name=l133 lab=hys}
C {lab_pin.sym} 1780 -400 0 0 {name=l134 lab=low_vin}
C {lab_pin.sym} 1820 -370 0 0 {name=l135 lab=foot}
C {lab_pin.sym} 1820 -400 0 0 {name=l136 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 -400 0 0 {name=MFOOT l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 0 {name=l145 lab=foot}
C {lab_pin.sym} 1580 -400 0 0 {name=l146 lab=off_b}
C {lab_pin.sym} 1620 -370 0 0 {name=l147 lab=vss}
C {lab_pin.sym} 1620 -400 0 0 {name=l148 lab=vss}
T {opens the divider in power down} 1600 -500 0 0 0.2 0.2 {}
T {shorts RHYS while locked out} 1840 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2100 -400 0 0 {name=MPASSHYS l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2120 -430 0 0 {name=l137 lab=vin}
C {lab_pin.sym} 2080 -400 0 0 {name=l138 lab=under_pass}
C {lab_pin.sym} 2120 -370 0 0 {name=l139 lab=ph}
C {lab_pin.sym} 2120 -400 0 0 {name=l140 lab=vin}
T {shorts RPASSHYS above the pass level} 2140 -450 0 0 0.2 0.2 {}
T {LOCKOUT COMPARATOR} 0 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MLOCKTAIL l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l33 lab=lock_common}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=nbias}
C {lab_pin.sym} 20 230 0 0 {name=l35 lab=vss}
C {lab_pin.sym} 20 200 0 0 {name=l36 lab=vss}
T {1/5 of the nbias unit: sets how fast low_vin follows a falling vin} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MLOCKIN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l37 lab=lock_up}
C {lab_pin.sym} -20 0 0 0 {name=l38 lab=tap1}
C {lab_pin.sym} 20 30 0 0 {name=l39 lab=lock_common}
C {lab_pin.sym} 20 0 0 0 {name=l40 lab=vss}
T {wide, in weak inversion, so the pair works with its gates at vref} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MLOCKREF l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l41 lab=lock_ok}
C {lab_pin.sym} 280 0 0 0 {name=l42 lab=vref}
C {lab_pin.sym} 320 30 0 0 {name=l43 lab=lock_common}
C {lab_pin.sym} 320 0 0 0 {name=l44 lab=vss}
T {matches MLOCKIN} 340 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -180 0 0 {name=MLOCKUPDIODE l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -210 0 0 {name=l45 lab=vin}
C {lab_pin.sym} -20 -180 0 0 {name=l46 lab=lock_up}
C {lab_pin.sym} 20 -150 0 0 {name=l47 lab=lock_up}
C {lab_pin.sym} 20 -180 0 0 {name=l48 lab=vin}
T {W/L 2 for headroom at 1.4 V of vin} 40 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -180 0 0 {name=MLOCKUP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -210 0 0 {name=l53 lab=vin}
C {lab_pin.sym} 580 -180 0 0 {name=l54 lab=lock_up}
C {lab_pin.sym} 620 -150 0 0 {name=l55 lab=lock_ok}
C {lab_pin.sym} 620 -180 0 0 {name=l56 lab=vin}
T {1:1} 640 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MLOCKLEAK l=100u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l69 lab=lock_ok}
C {lab_pin.sym} 1180 200 0 0 {name=l70 lab=tap1}
C {lab_pin.sym} 1220 230 0 0 {name=l71 lab=vss}
C {lab_pin.sym} 1220 200 0 0 {name=l72 lab=vss}
T {leaker to vss: low_vin reads vin low without tail current} 1240 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -180 0 0 {name=MLOCKOUTP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -210 0 0 {name=l75 lab=vin}
C {lab_pin.sym} 1480 -180 0 0 {name=l76 lab=lock_ok}
C {lab_pin.sym} 1520 -150 0 0 {name=l77 lab=low_vin}
C {lab_pin.sym} 1520 -180 0 0 {name=l78 lab=vin}
T {output inverter, mode-logic sizes} 1540 -230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 0 0 0 {name=MLOCKOUTN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 0 {name=l79 lab=low_vin}
C {lab_pin.sym} 1480 0 0 0 {name=l80 lab=lock_ok}
C {lab_pin.sym} 1520 30 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1520 0 0 0 {name=l82 lab=vss}
T {minimum hv NMOS} 1540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -180 0 0 {name=CLOWVIN model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -210 0 0 {name=l141 lab=vin}
C {lab_pin.sym} 1800 -150 0 0 {name=l142 lab=low_vin}
T {low_vin follows a vin ramp from 0 V while the inverter is too weak to drive it} 1820 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -180 0 0 {name=CSPEED model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 -210 0 0 {name=l143 lab=vin}
C {lab_pin.sym} 2100 -150 0 0 {name=l144 lab=tap1}
T {tap1 follows a 2 us fall of vin, so a dip to 1.8 V locks out before the loop overshoots} 2120 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 420 0 0 {name=CSPEED2 model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 390 0 0 {name=l149 lab=vin}
C {lab_pin.sym} 2100 450 0 0 {name=l150 lab=tap2}
T {tap2 follows a vin ramp} 2120 410 0 0 0.2 0.2 {}
T {PASS-LEVEL COMPARATOR} 0 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=MPASSTAIL l=10u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l83 lab=pass_common}
C {lab_pin.sym} -20 800 0 0 {name=l84 lab=nbias}
C {lab_pin.sym} 20 830 0 0 {name=l85 lab=vss}
C {lab_pin.sym} 20 800 0 0 {name=l86 lab=vss}
T {as MLOCKTAIL} 40 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MPASSIN l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l87 lab=pass_up}
C {lab_pin.sym} -20 600 0 0 {name=l88 lab=tap2}
C {lab_pin.sym} 20 630 0 0 {name=l89 lab=pass_common}
C {lab_pin.sym} 20 600 0 0 {name=l90 lab=vss}
T {as MLOCKIN} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MPASSREF l=2u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 0 {name=l91 lab=pass_ok}
C {lab_pin.sym} 280 600 0 0 {name=l92 lab=vref}
C {lab_pin.sym} 320 630 0 0 {name=l93 lab=pass_common}
C {lab_pin.sym} 320 600 0 0 {name=l94 lab=vss}
T {as MLOCKREF} 340 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 420 0 0 {name=MPASSUPDIODE l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l95 lab=vin}
C {lab_pin.sym} -20 420 0 0 {name=l96 lab=pass_up}
C {lab_pin.sym} 20 450 0 0 {name=l97 lab=pass_up}
C {lab_pin.sym} 20 420 0 0 {name=l98 lab=vin}
T {as MLOCKUPDIODE} 40 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 420 0 0 {name=MPASSUP l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l103 lab=vin}
C {lab_pin.sym} 580 420 0 0 {name=l104 lab=pass_up}
C {lab_pin.sym} 620 450 0 0 {name=l105 lab=pass_ok}
C {lab_pin.sym} 620 420 0 0 {name=l106 lab=vin}
T {as MLOCKUP} 640 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 800 0 0 {name=MPASSLEAK l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l119 lab=vin}
C {lab_pin.sym} 1180 800 0 0 {name=l120 lab=nbias}
C {lab_pin.sym} 1220 830 0 0 {name=l121 lab=pass_ok}
C {lab_pin.sym} 1220 800 0 0 {name=l122 lab=vin}
T {pull-up on vin while nbias is low: under_pass reads above the pass level without tail current, also while vin returns fast with pass on stored. The running bias turns it nearly off at the pass level.} 1240 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 420 0 0 {name=MPASSOUTP l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 390 0 0 {name=l125 lab=vin}
C {lab_pin.sym} 1480 420 0 0 {name=l126 lab=pass_ok}
C {lab_pin.sym} 1520 450 0 0 {name=l127 lab=under_pass}
C {lab_pin.sym} 1520 420 0 0 {name=l128 lab=vin}
T {as MLOCKOUTP} 1540 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MPASSOUTN l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 570 0 0 {name=l129 lab=under_pass}
C {lab_pin.sym} 1480 600 0 0 {name=l130 lab=pass_ok}
C {lab_pin.sym} 1520 630 0 0 {name=l131 lab=vss}
C {lab_pin.sym} 1520 600 0 0 {name=l132 lab=vss}
T {as MLOCKOUTN} 1540 550 0 0 0.2 0.2 {}
