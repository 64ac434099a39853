v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {kholdo_soft_start: decaying current into tap at enable (RC-discharged PMOS mirror with a cut-off shunt) and output discharge in power down} -200 -560 0 0 0.3 0.3 {}
T {At enable the mirror holds tap high, so the loop sees vout as too high; the current then decays with RSERIES CSTART and the loop raises vout under control, with no windup of the first stage.} -200 -520 0 0 0.25 0.25 {}
T {Once the reference current falls below Vth / RSHUNT the diode and the output turn fully off, so nothing of the block is left on tap in regulation.} -200 -490 0 0 0.25 0.25 {}
C {iopin.sym} -160 -420 0 0 {name=p1 lab=vin}
C {iopin.sym} -160 -390 0 0 {name=p2 lab=vss}
C {ipin.sym} -160 -360 0 0 {name=p3 lab=off}
C {iopin.sym} -160 -330 0 0 {name=p4 lab=tap}
C {iopin.sym} -160 -300 0 0 {name=p5 lab=vout}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MENABLE l=0.5u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 0 {name=l1 lab=vin}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=off}
C {lab_pin.sym} 20 -170 0 0 {name=l3 lab=top}
C {lab_pin.sym} 20 -200 0 0 {name=l4 lab=vin}
T {opens the block in power down; wide, since it carries the whole start current} 40 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=MDIODE l=1u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=top}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=gate}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vin}
T {mirror unit} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MOUT l=1u w=160u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l9 lab=top}
C {lab_pin.sym} 380 0 0 0 {name=l10 lab=gate}
C {lab_pin.sym} 420 30 0 0 {name=l11 lab=tap}
C {lab_pin.sym} 420 0 0 0 {name=l12 lab=vin}
T {40 units: 40 uA or more into the 15 kohm tap at vin 2.0 V, enough to hold vout at 0} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} -200 0 0 0 {name=RSHUNT w=0.5e-6 l=338e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -200 -30 0 0 {name=l13 lab=top}
C {lab_pin.sym} -200 30 0 0 {name=l14 lab=gate}
T {about 1 Mohm: cuts the mirror off below about 0.8 uA} -180 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 200 0 0 {name=RSERIES w=0.5e-6 l=169e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 170 0 0 {name=l15 lab=gate}
C {lab_pin.sym} 200 230 0 0 {name=l16 lab=ramp}
T {about 0.5 Mohm, with CSTART a 3 us decay} 220 190 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 340 0 0 {name=CSTART model=cap_cmim w=63.2e-6 l=63.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 310 0 0 {name=l17 lab=ramp}
C {lab_pin.sym} 200 370 0 0 {name=l18 lab=vss}
T {6 pF} 220 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 340 0 0 {name=MCLEAR l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 520 310 0 0 {name=l19 lab=ramp}
C {lab_pin.sym} 480 340 0 0 {name=l20 lab=off}
C {lab_pin.sym} 520 370 0 0 {name=l21 lab=vss}
C {lab_pin.sym} 520 340 0 0 {name=l22 lab=vss}
T {empties CSTART in power down, so every enable starts afresh} 540 290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 340 0 0 {name=MDISCHARGE l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 310 0 0 {name=l23 lab=vout}
C {lab_pin.sym} 780 340 0 0 {name=l24 lab=off}
C {lab_pin.sym} 820 370 0 0 {name=l25 lab=vss}
C {lab_pin.sym} 820 340 0 0 {name=l26 lab=vss}
T {holds vout low in power down: sinks what the pass device lets through before v2 catches up with a fast vin ramp} 840 290 0 0 0.2 0.2 {}
