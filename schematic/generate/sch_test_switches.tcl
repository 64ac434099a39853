source [file join [file dirname [file normalize [info script]]] draw_sch.tcl]

set out $draw::header
append out [draw::text -400 -640 "Typed out by schematic/generate/sch_test_switches.tcl; edit the script, not this file." 0.3]
append out [draw::text -400 -560 "Test-mode switches, all hv: NMOS switch v1 to vss (v1_low), NMOS switch v2 to vss (pass), PMOS switch v2 to vin (off_b)," 0.3]
append out [draw::text -400 -525 "and v1 to atest through a CMOS transmission gate (tsel, tsel_b) in series with 200 kohm of rppd." 0.3]
append out [draw::pins -400 -400 {iopin v1 iopin v2 iopin vin iopin vss iopin atest
    ipin v1_low ipin pass ipin off_b ipin tsel ipin tsel_b}]

set pmos_y -250
set nmos_y 150
append out [draw::mos nmos Mv1 0 $nmos_y v1 v1_low vss vss 4u 0.45u 2 \
    "4u/0.45u, 2 fingers: v1 at 15 mV with 20 uA (ss, 85 C, vin 2.0 V)"]
append out [draw::mos nmos Mv2_n 550 $nmos_y v2 pass vss vss 6u 0.45u 2 \
    "6u/0.45u, 2 fingers: v2 at 18 mV with 20 uA even at vin 1.3 V"]
append out [draw::mos pmos Mv2_p 550 $pmos_y v2 off_b vin vin 2u 0.4u 1 \
    "2u/0.4u: 10 pF from 0 to vin - 50 mV in 0.3 us"]
append out [draw::mos nmos Mtg_n 1100 $nmos_y v1 tsel tg vss 2u 0.45u 1 \
    "2u/0.45u: passes the low end of v1"]
append out [draw::mos pmos Mtg_p 1100 $pmos_y v1 tsel_b tg vin 4u 0.4u 1 \
    "4u/0.4u: passes the high end, gate under 11 kohm over 0.5 to 1.5 V at vin 2.0 V"]
append out [draw::res Ratest 1700 $nmos_y tg atest vss 0.5e-6 393.5e-6 0 \
    "0.5u/393.5u, 200 kohm: a 10 pF pin at 0 V draws 4 uA from v1 at 0.8 V"]

draw::save $argv kholdo_test_switches.sch $out
