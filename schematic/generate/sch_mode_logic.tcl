source [file join [file dirname [file normalize [info script]]] draw_sch.tcl]

namespace eval gate {
    variable pmos_y -250
    variable nmos_y {150 400 650}
    variable inverter_pmos "0.6u/0.4u: twice the NMOS width, near mid-rail threshold"
    variable inverter_nmos "0.3u/0.45u: minimum hv NMOS, leakage only"
    variable nand2_nmos "0.6u/0.45u: the series pair acts as one 0.3u device"
    variable nand3_nmos "0.9u/0.45u: the series three act as one 0.3u device"
    variable nand_pmos "0.6u/0.4u: as in the inverters"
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

set out $draw::header
append out [draw::text -400 -640 "Typed out by schematic/generate/sch_mode_logic.tcl; edit the script, not this file." 0.3]
append out [draw::text -400 -760 "Static hv CMOS gates on vin. Power down wins over every test mode because pass and tsel both need off_b (en and not" 0.3]
append out [draw::text -400 -725 "power_down), so v2 is never tied to vin and to vss at once. With every input low, off follows vin from about 0.85 V." 0.3]
append out [draw::pins -400 -600 {ipin en ipin pass_on ipin atest_on ipin power_down
    iopin vin iopin vss opin off opin off_b opin pass opin v1_low opin tsel opin tsel_b}]

set pmos_y $gate::pmos_y
lassign $gate::nmos_y first second third

# BAND A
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
    "1u/0.45u: holds off_b low against the v2 switch gate in a ramp"]

append out [gate::nand2 1800 0 pass_b off_b pass_on pass_b]
append out [gate::inverter 2700 0 pass pass_b pass]

# BAND B
set band 1400
append out [gate::nand2 0 $band v1_low off_b pass_b v1_low]
append out [gate::inverter 900 $band pass_on_b pass_on pass_on_b]

append out [draw::text 1290 [expr {$band + $pmos_y - 150}] "tsel_b = nand(off_b, atest_on, pass_on_b)" 0.3]
set y [expr {$band + $pmos_y}]
append out [draw::mos pmos Mtsel_b_pa 1350 $y tsel_b off_b vin vin 0.6u 0.4u 1 $gate::nand_pmos]
append out [draw::mos pmos Mtsel_b_pb 1800 $y tsel_b atest_on vin vin 0.6u 0.4u 1 $gate::nand_pmos]
append out [draw::mos pmos Mtsel_b_pc 2250 $y tsel_b pass_on_b vin vin 0.6u 0.4u 1 $gate::nand_pmos]
append out [draw::mos nmos Mtsel_b_na 1350 [expr {$band + $first}] tsel_b off_b tsel_b_mid_a vss 0.9u 0.45u 1 $gate::nand3_nmos]
append out [draw::mos nmos Mtsel_b_nb 1350 [expr {$band + $second}] tsel_b_mid_a atest_on tsel_b_mid_b vss 0.9u 0.45u 1 $gate::nand3_nmos]
append out [draw::mos nmos Mtsel_b_nc 1350 [expr {$band + $third}] tsel_b_mid_b pass_on_b vss vss 0.9u 0.45u 1 $gate::nand3_nmos]
append out [gate::inverter 2700 $band tsel tsel_b tsel]

draw::save $argv kholdo_mode_logic.sch $out
