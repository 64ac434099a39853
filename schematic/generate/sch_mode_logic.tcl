source [file join [file dirname [file normalize [info script]]] draw_sch.tcl]

namespace eval gate {
    variable pmos_y -250
    variable nmos_y {150 400 650}
    variable inverter_pmos "0.6u/0.4u: twice the NMOS width, near mid-rail threshold"
    variable inverter_nmos "0.3u/0.45u: minimum hv NMOS, leakage only"
    variable nand2_nmos "0.6u/0.45u: the series pair acts as one 0.3u device"
    variable nand3_nmos "0.9u/0.45u: the series three act as one 0.3u device"
    variable nand_pmos "0.6u/0.4u: as in the inverters"
    variable nor2_pmos "1.2u/0.4u: the series pair acts as one 0.6u device"
    variable nor2_nmos "1u/0.45u: holds pass low against the edges of hold and empties the switch gate fast"
}

proc gate::inverter {x y name input output} {
    variable pmos_y
    variable nmos_y
    variable inverter_pmos
    variable inverter_nmos
    set out [draw::text [expr {$x - 60}] [expr {$y + $pmos_y - 150}] "$output = not $input" 0.3]
    append out [draw::mos pmos M${name}_p $x [expr {$y + $pmos_y}] $output $input vin vin 0.6u 0.4u 1 $inverter_pmos]
    append out [draw::mos nmos M${name}_n $x [expr {$y + [lindex $nmos_y 0]}] $output $input vss vss 0.3u 0.45u 1 $inverter_nmos]
}

proc gate::nand2 {x y name a b output} {
    variable pmos_y
    variable nmos_y
    variable nand_pmos
    variable nand2_nmos
    set middle ${name}_mid
    lassign $nmos_y first second
    set out [draw::text [expr {$x - 60}] [expr {$y + $pmos_y - 150}] "$output = nand($a, $b)" 0.3]
    append out [draw::mos pmos M${name}_pa $x [expr {$y + $pmos_y}] $output $a vin vin 0.6u 0.4u 1 $nand_pmos]
    append out [draw::mos pmos M${name}_pb [expr {$x + 450}] [expr {$y + $pmos_y}] $output $b vin vin 0.6u 0.4u 1 $nand_pmos]
    append out [draw::mos nmos M${name}_na $x [expr {$y + $first}] $output $a $middle vss 0.6u 0.45u 1 $nand2_nmos]
    append out [draw::mos nmos M${name}_nb $x [expr {$y + $second}] $middle $b vss vss 0.6u 0.45u 1 $nand2_nmos]
}

proc gate::nand3 {x y name a b c output} {
    variable pmos_y
    variable nmos_y
    variable nand_pmos
    variable nand3_nmos
    lassign $nmos_y first second third
    set out [draw::text [expr {$x - 60}] [expr {$y + $pmos_y - 150}] "$output = nand($a, $b, $c)" 0.3]
    set column $x
    foreach input [list $a $b $c] suffix {pa pb pc} {
        append out [draw::mos pmos M${name}_$suffix $column [expr {$y + $pmos_y}] $output $input vin vin 0.6u 0.4u 1 $nand_pmos]
        incr column 450
    }
    append out [draw::mos nmos M${name}_na $x [expr {$y + $first}] $output $a ${name}_mid_a vss 0.9u 0.45u 1 $nand3_nmos]
    append out [draw::mos nmos M${name}_nb $x [expr {$y + $second}] ${name}_mid_a $b ${name}_mid_b vss 0.9u 0.45u 1 $nand3_nmos]
    append out [draw::mos nmos M${name}_nc $x [expr {$y + $third}] ${name}_mid_b $c vss vss 0.9u 0.45u 1 $nand3_nmos]
}

proc gate::nor2 {x y name a b output} {
    variable pmos_y
    variable nmos_y
    variable nor2_pmos
    variable nor2_nmos
    lassign $nmos_y first second
    set out [draw::text [expr {$x - 60}] [expr {$y + $pmos_y - 150}] "$output = nor($a, $b)" 0.3]
    append out [draw::mos pmos M${name}_pa $x [expr {$y + $pmos_y}] ${name}_mid $a vin vin 1.2u 0.4u 1 $nor2_pmos]
    append out [draw::mos pmos M${name}_pb $x [expr {$y + $first}] $output $b ${name}_mid vin 1.2u 0.4u 1 $nor2_pmos]
    append out [draw::mos nmos M${name}_na $x [expr {$y + $second + 100}] $output $a vss vss 1u 0.45u 1 $nor2_nmos]
    append out [draw::mos nmos M${name}_nb [expr {$x + 450}] [expr {$y + $second + 100}] $output $b vss vss 1u 0.45u 1 $nor2_nmos]
}

set out $draw::header
append out [draw::text -400 -640 "Typed out by schematic/generate/sch_mode_logic.tcl; edit the script, not this file." 0.3]
append out [draw::text -400 -935 "Static hv CMOS gates on vin. off (en low or power_down high) goes to the bias alone. hold takes the switches and the soft" 0.3]
append out [draw::text -400 -900 "start to their power-down state. It is asked for by off, and by low_vin unless pass on is admitted (admit_b low), so the" 0.3]
append out [draw::text -400 -865 "lockout leaves the bias on. Pass on is admitted only with off_b and under_pass, and then hold is never asked for, so power" 0.3]
append out [draw::text -400 -830 "down wins over every test mode. pass waits for hold to fall and hold_b waits for pass_b to rise, so v2 is never tied to vin" 0.3]
append out [draw::text -400 -795 "and to vss at once, not even during an input edge. Each pair has one fixed solution for every input, so nothing is stored." 0.3]
append out [draw::text -400 -760 "tsel needs hold_b. With every input low, off and hold follow vin from about 0.85 V." 0.3]
append out [draw::pins -400 -600 {ipin en ipin pass_on ipin atest_on ipin power_down ipin low_vin ipin under_pass
    iopin vin iopin vss opin off opin off_b opin hold opin hold_b opin pass opin v1_low opin tsel opin tsel_b}]

set pmos_y $gate::pmos_y
lassign $gate::nmos_y first second third

# OFF AND ADMISSION
append out [gate::inverter 0 0 pd power_down pd_b]

append out [draw::text 390 [expr {$pmos_y - 150}] "off = nand(en, pd_b)" 0.3]
append out [draw::mos pmos Moff_pa 450 $pmos_y off en vin vin 2u 0.4u 1 \
    "2u/0.4u: off follows vin from about 0.85 V in a 1 us ramp"]
append out [draw::mos pmos Moff_pb 900 $pmos_y off pd_b vin vin 2u 0.4u 1 "2u/0.4u: as Moff_pa"]
append out [draw::mos nmos Moff_na 450 $first off en off_mid vss 0.6u 0.45u 1 $gate::nand2_nmos]
append out [draw::mos nmos Moff_nb 450 $second off_mid pd_b vss vss 0.6u 0.45u 1 $gate::nand2_nmos]

append out [draw::text 1290 [expr {$pmos_y - 150}] "off_b = not off" 0.3]
append out [draw::mos pmos Moff_b_p 1350 $pmos_y off_b off vin vin 0.6u 0.4u 1 $gate::inverter_pmos]
append out [draw::mos nmos Moff_b_n 1350 $first off_b off vss vss 1u 0.45u 1 \
    "1u/0.45u: holds off_b low in a ramp, which keeps the hold_request pull-up on"]

append out [gate::nand3 1800 0 admit_b off_b pass_on under_pass admit_b]

# REQUESTS AND PASS
set band 1400
append out [gate::nand2 0 $band locked_b low_vin admit_b locked_b]
append out [gate::nand2 900 $band hold_request off_b locked_b hold_request]
append out [gate::nor2 1800 $band pass admit_b hold pass]
append out [draw::text 2640 [expr {$band + $pmos_y - 150}] "pass_b = not pass" 0.3]
append out [draw::mos pmos Mpass_b_p 2700 [expr {$band + $pmos_y}] pass_b pass vin vin 0.6u 0.4u 1 $gate::inverter_pmos]
append out [draw::mos nmos Mpass_b_n 2700 [expr {$band + $first}] pass_b pass vss vss 2u 0.45u 1 \
    "2u/0.45u: a low threshold, so pass_b rises only once the pass switch is open"]

# HOLD
set band 2800
set y [expr {$band + $pmos_y}]
append out [draw::text -60 [expr {$y - 150}] "hold_b = nand(hold_request, pass_b)" 0.3]
append out [draw::mos pmos Mhold_b_pa 0 $y hold_b hold_request vin vin 0.6u 0.4u 1 $gate::nand_pmos]
append out [draw::mos pmos Mhold_b_pb 450 $y hold_b pass_b vin vin 0.6u 0.4u 1 $gate::nand_pmos]
append out [draw::mos nmos Mhold_b_na 0 [expr {$band + $first}] hold_b hold_request hold_b_mid vss 2u 0.45u 1 \
    "2u/0.45u: the series pair acts as one 1u device, which holds hold_b low against the v2 switch gate in a ramp"]
append out [draw::mos nmos Mhold_b_nb 0 [expr {$band + $second}] hold_b_mid pass_b vss vss 2u 0.45u 1 "2u/0.45u: as Mhold_b_na"]

append out [draw::text 1290 [expr {$y - 150}] "hold = not hold_b" 0.3]
append out [draw::mos pmos Mhold_p 1350 $y hold hold_b vin vin 2u 0.4u 1 \
    "2u/0.4u: hold follows vin as off does, into the soft start's 68 fF"]
append out [draw::mos nmos Mhold_n 1350 [expr {$band + $first}] hold hold_b vss vss 1u 0.45u 1 \
    "1u/0.45u: half the PMOS width, as in the other inverters"]

append out [gate::nand2 1800 $band v1_low hold_b pass_b v1_low]

# ATEST
set band 4200
append out [gate::inverter 0 $band pass_on_b pass_on pass_on_b]
append out [gate::nand3 450 $band tsel_b hold_b atest_on pass_on_b tsel_b]
append out [gate::inverter 1800 $band tsel tsel_b tsel]

draw::save $argv kholdo_mode_logic.sch $out
