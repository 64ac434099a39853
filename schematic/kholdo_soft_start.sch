v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_soft_start: RC-timed current source into tap at enable (precharged RC, degenerated NMOS, PMOS mirror 1:4) and output discharge in power down} -200 -600 0 0 0.3 0.3 {}
T {In power down the ramp node is held at vin. At enable it decays through RRAMP, so MSINK and the mirror push a falling current into tap: the loop sees vout as too high and raises it as the current dies away, with no windup of the first stage.} -200 -560 0 0 0.25 0.25 {}
T {In regulation the ramp node sits at vss through RRAMP and MSW, so the block is off with a defined operating point.} -200 -530 0 0 0.25 0.25 {}
C {iopin.sym} -160 -460 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -430 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -400 0 0 {name=p3 lab=off}
C {ipin.sym} -160 -370 0 0 {name=p4 lab=off_b}
C {iopin.sym} -160 -340 0 0 {name=p5 lab=tap}
C {iopin.sym} -160 -310 0 0 {name=p6 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPRECHARGE l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off_b}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=ramp}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {holds the ramp node at vin in power down} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RRAMP w=0.5e-6 l=270e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l5 lab=ramp}
C {lab_pin.sym} 0 30 0 0 {name=l6 lab=ramp_low}
T {about 0.8 Mohm: with CRAMP a 5 us decay, slow enough for no overshoot at 5 mA} 20 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 140 0 0 {name=MSW l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l7 lab=ramp_low}
C {lab_pin.sym} -20 140 0 0 {name=l8 lab=off_b}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l10 lab=vss}
T {opens RRAMP in power down, so the precharge draws nothing} 40 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CRAMP model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=ramp}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=vin}
T {6 pF to vin, so a fast vin ramp lifts the ramp node and starts the block as enable does} 320 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MSINK l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l13 lab=gate}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=ramp}
C {lab_pin.sym} 620 30 0 0 {name=l15 lab=degeneration}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vss}
T {with RDEGENERATION about 13 uA at enable from vin 2.0 V; cut off once the ramp falls below its threshold} 640 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 620 140 0 0 {name=RDEGENERATION w=0.5e-6 l=34e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 110 0 0 {name=l17 lab=degeneration}
C {lab_pin.sym} 620 170 0 0 {name=l18 lab=vss}
T {about 100 kohm: current follows the ramp nearly linearly} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -400 0 0 {name=MENABLE l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -430 0 0 {name=l19 lab=vin}
C {lab_pin.sym} 880 -400 0 0 {name=l20 lab=off}
C {lab_pin.sym} 920 -370 0 0 {name=l21 lab=top}
C {lab_pin.sym} 920 -400 0 0 {name=l22 lab=vin}
T {opens the mirror in power down, while MSINK is fully on} 940 -450 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -200 0 0 {name=MDIODE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -230 0 0 {name=l23 lab=top}
C {lab_pin.sym} 880 -200 0 0 {name=l24 lab=gate}
C {lab_pin.sym} 920 -170 0 0 {name=l25 lab=gate}
C {lab_pin.sym} 920 -200 0 0 {name=l26 lab=vin}
T {mirror unit} 940 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -200 0 0 {name=MOUT l=1u w=16u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1320 -230 0 0 {name=l27 lab=top}
C {lab_pin.sym} 1280 -200 0 0 {name=l28 lab=gate}
C {lab_pin.sym} 1320 -170 0 0 {name=l29 lab=tap}
C {lab_pin.sym} 1320 -200 0 0 {name=l30 lab=vin}
T {4 units: about 50 uA into the 15 kohm tap at enable, enough to hold vout near 0} 1340 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 140 0 0 {name=MDISCHARGE l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 110 0 0 {name=l31 lab=vout}
C {lab_pin.sym} 1280 140 0 0 {name=l32 lab=off}
C {lab_pin.sym} 1320 170 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 1320 140 0 0 {name=l34 lab=vss}
T {holds vout low in power down: sinks what the pass device lets through before v2 catches up with a fast vin ramp} 1340 90 0 0 0.2 0.2 {}
