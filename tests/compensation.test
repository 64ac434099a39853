package require tcltest 2.5
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set script [file join [file dirname $here] design compensation.tcl]
set cases [file join $here cases]
source $script
set pi [expr {acos(-1.0)}]

# HELPERS

# expected is "target tolerance"; a failure prints the value that was found
proc within {expected actual} {
    lassign $expected target tolerance
    return [expr {[string is double -strict $actual] && abs($actual - $target) <= $tolerance}]
}
proc below {limit actual} {
    return [expr {[string is double -strict $actual] && $actual < $limit}]
}
proc above {limit actual} {
    return [expr {[string is double -strict $actual] && $actual > $limit}]
}
customMatch within within
customMatch below below
customMatch above above

proc paper {args} {
    set params [compensation::read_params [file join $::cases paper_section4.params]]
    return [compensation::check_params [dict merge $params $args]]
}

# One pole at v1 (Ro1 Co1) and one at vout (RL CL), through the feed-forward
# stage alone: T = beta0 gm1 Ro1 gmf RL / ((1 + s Ro1 Co1) (1 + s RL CL)).
proc two_pole {args} {
    set params [dict create gm1 1e-3 gm2 0 gmL 0 gmf 10e-3 Ro1 1e6 Ro2 1e3 RL 1e3 \
        Co1 [expr {1.0 / (2 * $::pi * 1e6 * 100e3)}] Co2 0 \
        CL [expr {1.0 / (2 * $::pi * 1e3 * 500e6)}] Cgd 0 Cfb 0 Rfb 15e3 beta0 0.5 \
        Rm1 0 Cm1 0 Rm2 0 Cm2 0]
    return [compensation::check_params [dict merge $params $args]]
}

# Closed forms for T0 / ((1 + s/w1) (1 + s/w2))
proc two_pole_ugf {t0 w1 w2} {
    set a [expr {1.0 / ($w1 * $w1 * $w2 * $w2)}]
    set b [expr {1.0 / ($w1 * $w1) + 1.0 / ($w2 * $w2)}]
    set c [expr {1.0 - $t0 * $t0}]
    return [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
}
proc two_pole_pm {t0 w1 w2} {
    set wu [two_pole_ugf $t0 $w1 $w2]
    return [expr {180.0 - (atan($wu / $w1) + atan($wu / $w2)) * 180.0 / $::pi}]
}

# .ac style file of the two-pole loop; scale and conjugate plant the errors
proc write_loop {name t0 f1 f2 {scale 1.0} {conjugate 0} {count 501}} {
    set lines {}
    for {set i 0} {$i < $count} {incr i} {
        set f [expr {pow(10.0, 10.0 * $i / ($count - 1))}]
        set s [list 0.0 [expr {2 * $::pi * $f}]]
        set d1 [compensation::cadd {1.0 0.0} [compensation::cdiv $s [list [expr {2 * $::pi * $f1}] 0.0]]]
        set d2 [compensation::cadd {1.0 0.0} [compensation::cdiv $s [list [expr {2 * $::pi * $f2}] 0.0]]]
        lassign [compensation::cdiv [list [expr {$scale * $t0}] 0.0] [compensation::cmul $d1 $d2]] re im
        if {$conjugate} {set im [expr {-$im}]}
        lappend lines [format "%.9e %.9e %.9e" $f $re $im]
    }
    return [makeFile "# frequency_hz real imag\n[join $lines \n]" $name]
}

proc worst_difference {params} {
    set worst_db 0.0
    set worst_deg 0.0
    for {set i 0} {$i <= 200} {incr i} {
        set s [list 0.0 [expr {2 * $::pi * pow(10.0, 10.0 * $i / 200)}]]
        set a [compensation::nodal_av $params $s]
        set b [compensation::equation1_av $params $s]
        set db [expr {abs(20.0 * log10([compensation::cabs $a] / [compensation::cabs $b]))}]
        set deg [expr {abs([compensation::wrap [expr {[compensation::carg $a] - [compensation::carg $b]}]]) * 180.0 / $::pi}]
        set worst_db [expr {max($worst_db, $db)}]
        set worst_deg [expr {max($worst_deg, $deg)}]
    }
    return [list $worst_db $worst_deg]
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    return [list $status $output]
}

set paper_gain [expr {8.1e-3 * 17.5e3 * (2.4e-3 * 27e3 * 10e-3 * 1e3 + 14.9e-3 * 1e3)}]

# PARAMETER FILE

set complete {
    gm1 8.1m
    gm2 2.4m
    gmL 10m
    gmf 14.9m
    Ro1 17.5k
    Ro2 27k
    RL 1k   # output node
    Co1 0.5p
    Co2 100f
    CL 4.3p
    Cgd 0
    Cfb 1.5p
    Rfb 2.2meg
    beta0 0.5
    Rm1 120
    Cm1 1.9e-12
    Rm2 .2k
    Cm2 0.5n
}

test params-1 {engineering suffixes} -body {
    set params [compensation::parse_params $complete]
    set result {}
    foreach {name expected} {gm1 8.1e-3 Ro1 17.5e3 Co2 100e-15 Rfb 2.2e6 Cm1 1.9e-12 Rm2 200 Cm2 0.5e-9 gmL 10e-3} {
        set value [dict get $params $name]
        if {abs($value - $expected) > 1e-12 * $expected} {
            lappend result "$name $value"
        }
    }
    set result
} -result {}

test params-2 {missing name fails} -body {
    compensation::parse_params [regsub {Cm2 0.5n} $complete {}]
} -returnCodes error -match glob -result {*missing parameter "Cm2"*}

test params-3 {unknown name fails} -body {
    compensation::parse_params "$complete\nCm3 1p"
} -returnCodes error -match glob -result {*unknown parameter "Cm3"*}

test params-4 {duplicate fails} -body {
    compensation::parse_params "$complete\ngm1 8m"
} -returnCodes error -match glob -result {*duplicate parameter "gm1"*}

test params-5 {non-numeric values fail} -body {
    set result {}
    foreach value {abc 1.2x 5mA 1e 0x10 --1 1M 1F} {
        lappend result [catch {compensation::parse_params [regsub {gm1 8.1m} $complete "gm1 $value"]}]
    }
    set result
} -result {1 1 1 1 1 1 1 1}

test params-6 {a line without exactly two fields fails} -body {
    compensation::parse_params [regsub {Ro2 27k} $complete {Ro2 27 k}]
} -returnCodes error -match glob -result {*expected "name value"*}

test params-7 {negative and zero values fail where they make no sense} -body {
    list [catch {compensation::parse_params [regsub {Co1 0.5p} $complete {Co1 -0.5p}]}] \
        [catch {compensation::parse_params [regsub {Ro1 17.5k} $complete {Ro1 0}]}]
} -result {1 1}

test params-8 {missing file fails} -body {
    compensation::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result {measure: no parameter file *}

test params-9 {the command exits non-zero on a bad file} -body {
    set bad [makeFile [regsub {gmf 14.9m} $complete {}] bad.params]
    run_script report $bad
} -match glob -result {1 {*missing parameter "gmf"*}}

# EQUATION 1 AGAINST THE NODAL FORM

test equation-1 {both forms give the DC gain of the stage gains plus feed-forward} -body {
    set params [paper]
    set nodal [compensation::cabs [compensation::nodal_av $params {0.0 0.0}]]
    set checked [expr {-[dict get [compensation::equation1 $params] gain]}]
    list [expr {abs($nodal / $paper_gain - 1.0) < 1e-9}] [expr {abs($checked / $paper_gain - 1.0) < 1e-9}] \
        [format %.2f [expr {20.0 * log10($paper_gain)}]]
} -result {1 1 99.46}

test equation-2 {forms agree from 1 Hz to 10 GHz with stray capacitance} -body {
    lassign [worst_difference [paper]] db deg
    expr {$db < 0.1 && $deg < 0.5 ? "ok" : "$db dB $deg deg"}
} -result ok

test equation-3 {forms agree from 1 Hz to 10 GHz without stray capacitance} -body {
    lassign [worst_difference [paper Co1 0 Co2 0]] db deg
    expr {$db < 0.1 && $deg < 0.5 ? "ok" : "$db dB $deg deg"}
} -result ok

test equation-4 {coefficient a carries Co1 Co2} -body {
    set a [lindex [dict get [compensation::equation1 [paper]] denominator] 5]
    expr {$a / 2.316195e-45}
} -match within -result {1.0 1e-6}

test equation-5 {five poles and three zeros with stray capacitance, three and two without} -body {
    set result {}
    foreach params [list [paper] [paper Co1 0 Co2 0]] {
        set polynomials [compensation::polynomials $params]
        lappend result [llength [compensation::roots [dict get $polynomials denominator]]] \
            [llength [compensation::roots [dict get $polynomials numerator]]]
    }
    set result
} -result {5 3 3 2}

# The printed coefficients with only the two conversion errors mended (Co1 Co2
# in a, Rm1 (gmf - gm2) / (gm2 gmL) in the s2 term) give about 68 and 86 degrees,
# near the paper's reported 67 and 89; the full form gives 52 and 71.5 (nodal tests).
proc printed_loop {params f} {
    dict with params {}
    set k [expr {$gm2 * $gmL}]
    set r [expr {$Ro1 * $Ro2 * $RL}]
    set numerator [list 1.0 [expr {$Cm1 * $Rm1 + $Cm2 * ($Rm2 + ($gmf - $gm2) / $k)}] \
        [expr {$Cm1 * $Cm2 * ($Rm1 * $Rm2 + $Rm1 * ($gmf - $gm2) / $k)}] \
        [expr {$Cm1 * $Cm2 * $Co2 * $Rm2 * ($gmf * $Rm1 - 1.0) / $k}]]
    set denominator [list 1.0 [expr {$Cm1 * $k * $r}] \
        [expr {$Cm1 * $Cm2 * $r * ($k * $Rm2 + $gmL + $gmf - $gm2)}] \
        [expr {$Cm1 * $Cm2 * $r * ($CL + $Co1 * $gmL * $Rm1 + $Co2 * (1.0 + $gmf * $Rm2))}] \
        [expr {$Cm1 * $Cm2 * $CL * $r * ($Co1 * $Rm1 + $Co2 * $Rm2)}] \
        [expr {$Cm1 * $Cm2 * $CL * $r * $Rm1 * $Rm2 * $Co1 * $Co2}]]
    set s [list 0.0 [expr {2 * $::pi * $f}]]
    return [compensation::cmul [list $::paper_gain 0.0] [compensation::cdiv \
        [compensation::poly_eval $numerator $s] [compensation::poly_eval $denominator $s]]]
}

test equation-6 {the printed form gives the paper's reported model margins, the full form does not} -body {
    set result {}
    foreach params [list [paper] [paper Co1 0 Co2 0]] {
        lappend result [format %.0f [dict get [compensation::margins [list printed_loop $params] 1e3 1e11] pm_deg]]
    }
    set result
} -result {68 86}

# NODAL FORM

test nodal-1 {polynomials match the direct solve with Cgd and the beta pole} -body {
    set params [paper Cgd 0.2e-12 Cfb 0.3e-12 beta0 0.5]
    set polynomials [compensation::polynomials $params]
    set worst 0.0
    for {set i 0} {$i <= 100} {incr i} {
        set s [list 0.0 [expr {2 * $pi * pow(10.0, 11.0 * $i / 100)}]]
        set direct [compensation::loop_gain $params $s]
        set ratio [compensation::cdiv [compensation::poly_eval [dict get $polynomials loop_numerator] $s] \
            [compensation::poly_eval [dict get $polynomials loop_denominator] $s]]
        set worst [expr {max($worst, [compensation::cabs [compensation::csub $direct $ratio]] / [compensation::cabs $direct])}]
    }
    set worst
} -match below -result 1e-9

test nodal-2 {Cgd sits in parallel with Cm2 when Rm2 is zero} -body {
    set a [compensation::nodal_av [paper Rm2 0 Cm2 0.5e-12] {0.0 1e9}]
    set b [compensation::nodal_av [paper Rm2 0 Cm2 0.3e-12 Cgd 0.2e-12] {0.0 1e9}]
    set c [compensation::nodal_av [paper Rm2 0 Cm2 0.3e-12] {0.0 1e9}]
    list [expr {[compensation::cabs [compensation::csub $a $b]] / [compensation::cabs $a] < 1e-12}] \
        [expr {[compensation::cabs [compensation::csub $a $c]] / [compensation::cabs $a] > 1e-3}]
} -result {1 1}

# The paper reports 67 degrees for its model with stray capacitance and 89
# without. Neither follows from its element values, so the computed figures are
# asserted here.
test nodal-3 {paper values with stray capacitance} -body {
    set analysis [compensation::analyse [paper]]
    list [format %.3g [dict get $analysis ugf_hz]] [format %.1f [dict get $analysis pm_deg]] \
        [format %.2f [dict get $analysis dc_gain_db]]
} -result {6.12e+08 52.1 99.46}

test nodal-4 {paper values without stray capacitance} -body {
    set analysis [compensation::analyse [paper Co1 0 Co2 0]]
    list [format %.3g [dict get $analysis ugf_hz]] [format %.1f [dict get $analysis pm_deg]]
} -result {6.56e+08 71.5}

test nodal-5 {report prints the figures of the paper case} -body {
    run_script report [file join $cases paper_section4.params]
} -match glob -result {0 {*dc_gain_db = 99.459*ugf_hz = 6.117*phase_margin_deg = 52.05*closed-loop poles*}}

# TWO-POLE LOOP

test two-pole-1 {textbook phase margin} -body {
    set expected [two_pole_pm 5000.0 [expr {2 * $pi * 100e3}] [expr {2 * $pi * 500e6}]]
    expr {[dict get [compensation::analyse [two_pole]] pm_deg] - $expected}
} -match within -result {0.0 0.5}

test two-pole-2 {unity-gain frequency and loop poles} -body {
    set expected [expr {[two_pole_ugf 5000.0 [expr {2 * $pi * 100e3}] [expr {2 * $pi * 500e6}]] / (2 * $pi)}]
    set analysis [compensation::analyse [two_pole]]
    list [expr {abs([dict get $analysis ugf_hz] / $expected - 1.0) < 1e-3}] \
        [lmap pole [dict get $analysis poles_hz] {format %.4g [lindex $pole 0]}] \
        [format %.1f [dict get $analysis dc_gain_db]]
} -result {1 {-1e+05 -5e+08} 74.0}

test two-pole-3 {phase margin falls when the second pole moves down} -body {
    set high [dict get [compensation::analyse [two_pole]] pm_deg]
    set low [dict get [compensation::analyse [two_pole CL [expr {1.0 / (2 * $pi * 1e3 * 100e6)}]]] pm_deg]
    expr {$high - $low}
} -match above -result 20


# T0 / (1 + s/w)^3 reaches -180 degrees at sqrt(3) w, where |T| = T0 / 8
proc three_pole {t0 fp f} {
    set d [compensation::cadd {1.0 0.0} [list 0.0 [expr {$f / $fp}]]]
    return [compensation::cdiv [list $t0 0.0] [compensation::cmul $d [compensation::cmul $d $d]]]
}

test margins-1 {gain margin and phase crossover of three equal poles} -body {
    set result [compensation::margins [list three_pole 4.0 1e6]]
    list [format %.3f [dict get $result gm_db]]  [format %.5f [expr {[dict get $result phase_crossover_hz] / (sqrt(3.0) * 1e6)}]]
} -result {6.021 1.00000}

test margins-2 {phase margin of three equal poles} -body {
    set wu [expr {sqrt(pow(4.0, 2.0 / 3.0) - 1.0)}]
    set expected [expr {180.0 - 3.0 * atan($wu) * 180.0 / $pi}]
    expr {[dict get [compensation::margins [list three_pole 4.0 1e6]] pm_deg] - $expected}
} -match within -result {0.0 0.01}

test margins-3 {no crossing leaves the figures empty} -body {
    set result [compensation::margins [list three_pole 0.5 1e6]]
    list [dict get $result ugf_hz] [dict get $result pm_deg] [dict get $result crossings]
} -result {{} {} {}}

# DAMPING

test damping-1 {closed-loop pair of the two-pole loop} -body {
    set w1 [expr {2 * $pi * 100e3}]
    set w2 [expr {2 * $pi * 500e6}]
    set expected [expr {($w1 + $w2) / (2.0 * sqrt($w1 * $w2 * 5001.0))}]
    set analysis [compensation::analyse [two_pole]]
    set error [expr {[dict get $analysis damping_min] / $expected - 1.0}]
    list [dict get $analysis complex_pairs] [expr {abs($error) < 0.01 ? "ok" : $error}]
} -result {1 ok}

set weak {{-3e6 9.539392e6} {-3e6 -9.539392e6}}
set strong {{-7e6 7.141428e6} {-7e6 -7.141428e6}}

test damping-2 {worst of unequal pairs, weak pair first} -body {
    dict get [compensation::damping [list {-1e5 0.0} {*}$weak {*}$strong]] damping_min
} -match within -result {0.3 1e-6}

test damping-3 {worst of unequal pairs, strong pair first} -body {
    dict get [compensation::damping [list {*}$strong {-1e5 0.0} {*}$weak]] damping_min
} -match within -result {0.3 1e-6}

test damping-4 {right-half-plane pair gives negative damping} -body {
    dict get [compensation::damping [list {*}$strong {2e6 4e6} {2e6 -4e6}]] damping_min
} -match within -result {-0.4472136 1e-6}

test damping-5 {no complex pair reports 1.0} -body {
    set result [compensation::damping {{-1e5 0.0} {-2e6 0.0}}]
    list [dict get $result damping_min] [dict get $result complex_pairs]
} -result {1.0 0}

# BETA POLE

test beta-1 {feedback-node pole costs atan(ugf / fp)} -body {
    set base [two_pole Co1 [expr {1.0 / (2 * $pi * 1e6 * 200.0)}] CL 1e-15]
    set fp 10e6
    set with_pole [dict merge $base [dict create Cfb [expr {1.0 / (2 * $pi * 15e3 * $fp)}]]]
    set before [compensation::analyse $base]
    set after [compensation::analyse $with_pole]
    set expected [expr {atan([dict get $after ugf_hz] / $fp) * 180.0 / $pi}]
    set drop [expr {[dict get $before pm_deg] - [dict get $after pm_deg]}]
    list [expr {$expected > 5.0}] [expr {abs($drop - $expected) < 1.0 ? "ok" : "$drop against $expected"}]
} -result {1 ok}

# ROOTS

test roots-1 {roots spread over ten decades} -body {
    set poly {1.0}
    foreach factor {{1.0 1.0} {1e10 1.0} {1e6 600.0 1.0} {3e4 1.0}} {
        set poly [compensation::poly_mul $poly $factor]
    }
    set expected {{-1.0 0.0} {-300.0 953.93920} {-300.0 -953.93920} {-3e4 0.0} {-1e10 0.0}}
    set found [compensation::roots $poly]
    set misses 0
    foreach root $expected {
        set best Inf
        foreach candidate $found {
            set best [expr {min($best, [compensation::cabs [compensation::csub $root $candidate]] / [compensation::cabs $root])}]
        }
        if {$best > 1e-6} {incr misses}
    }
    list [llength $found] $misses
} -result {5 0}

test roots-2 {repeated root} -body {
    set found [compensation::roots [compensation::poly_mul {1.0 2.0 1.0} {1e3 1.0}]]
    lmap root [lsort -real -index 0 $found] {format %.5g [lindex $root 0]}
} -result {-1000 -1 -1}

# AC LOOP COMPARISON

set t0 5000.0
set f1 100e3
set f2 500e6
set known_pm [two_pole_pm $t0 [expr {2 * $pi * $f1}] [expr {2 * $pi * $f2}]]
set known_ugf [expr {[two_pole_ugf $t0 [expr {2 * $pi * $f1}] [expr {2 * $pi * $f2}]] / (2 * $pi)}]

test ac-1 {synthetic loop gives the known margin} -body {
    set measured [compensation::ac_margins [write_loop good.ac $t0 $f1 $f2]]
    list [expr {abs([dict get $measured phase_margin_deg] - $known_pm) < 0.5}] \
        [expr {abs([dict get $measured ugf_hz] / $known_ugf - 1.0) < 0.005}]
} -result {1 1}

test ac-2 {model against its own loop agrees} -body {
    set result [compensation::compare [two_pole] [write_loop good.ac $t0 $f1 $f2]]
    list [expr {[dict get $result pm_difference_deg] < 0.5}] [expr {[dict get $result ugf_difference_pct] < 0.5}]
} -result {1 1}

test ac-3 {gain error of two is caught} -body {
    set result [compensation::compare [two_pole] [write_loop double.ac $t0 $f1 $f2 2.0]]
    list [expr {[dict get $result pm_difference_deg] > 10.0}] [expr {[dict get $result ugf_difference_pct] > 20.0}]
} -result {1 1}

test ac-4 {phase of the wrong sign is caught} -body {
    dict get [compensation::compare [two_pole] [write_loop conjugate.ac $t0 $f1 $f2 1.0 1]] pm_difference_deg
} -match above -result 10.0

test ac-5 {missing file fails} -body {
    compensation::ac_margins [file join [temporaryDirectory] no_such.ac]
} -returnCodes error -match glob -result {measure: no loop result *}

test ac-6 {garbled line fails} -body {
    set lines [split [viewFile [write_loop good.ac $t0 $f1 $f2]] \n]
    compensation::ac_margins [makeFile [join [lreplace $lines 100 100 "1e4 0.5 j0.2"] \n] garbled.ac]
} -returnCodes error -match glob -result {*not a number: "j0.2"*}

test ac-7 {hexadecimal and overflowing fields fail} -body {
    set lines [split [viewFile [write_loop good.ac $t0 $f1 $f2]] \n]
    list [catch {compensation::ac_margins [makeFile [join [lreplace $lines 100 100 "0x10 0.5 0.2"] \n] hex.ac]}]  [catch {compensation::ac_margins [makeFile [join [lreplace $lines 100 100 "1e4 1e400 0.2"] \n] huge.ac]}]
} -result {1 1}

test ac-8 {line with two columns fails} -body {
    set lines [split [viewFile [write_loop good.ac $t0 $f1 $f2]] \n]
    compensation::ac_margins [makeFile [join [lreplace $lines 100 100 "1e4 0.5"] \n] short.ac]
} -returnCodes error -match glob -result {*expected "frequency real imag"*}

test ac-9 {nineteen points fail, twenty pass} -body {
    list [catch {compensation::ac_margins [write_loop few.ac $t0 $f1 $f2 1.0 0 19]} message] $message \
        [catch {compensation::ac_margins [write_loop enough.ac $t0 $f1 $f2 1.0 0 20]}]
} -match glob -result {1 {*19 points*} 0}

test ac-10 {no crossing fails} -body {
    compensation::ac_margins [write_loop flat.ac 0.5 $f1 $f2]
} -returnCodes error -match glob -result {*below one at the first frequency*}

test ac-11 {frequency that does not increase fails} -body {
    set lines [split [viewFile [write_loop good.ac $t0 $f1 $f2]] \n]
    compensation::ac_margins [makeFile [join [lreplace $lines 50 50 [lindex $lines 49]] \n] repeat.ac]
} -returnCodes error -match glob -result {*does not increase*}

test ac-12 {compare command prints its figures} -body {
    set params [makeFile [join [lmap {name value} [two_pole] {list $name $value}] \n] two_pole.params]
    run_script compare $params [write_loop good.ac $t0 $f1 $f2]
} -match regexp -result {^0 \{pm_difference_deg = [0-9.e-]+\nugf_difference_pct = [0-9.e-]+\ndamping_min = 0\.5[0-9]*\npm_script_deg = [0-9.]+\npm_ac_deg = [0-9.]+\nugf_script_hz = [0-9.e+]+\nugf_ac_hz = [0-9.e+]+\}$}

test ac-13 {compare command exits non-zero on a garbled file} -body {
    set params [makeFile [join [lmap {name value} [two_pole] {list $name $value}] \n] two_pole.params]
    run_script compare $params [makeFile "1 2 3\nfour 5 6" garbled.ac]
} -match glob -result {1 *not a number*}

# ZERO PLACEMENT

test place-1 {paper values with Rm2 of 200 ohm} -body {
    set placed [compensation::place [paper] 678e6 -rm2 200]
    list [format %.4g [dict get $placed Rm1]] [format %.4g [dict get $placed Cm2]] \
        [format %.4g [dict get $placed Cm1]] [format %.3g [dict get $placed third_pole_hz]]
} -result {183.3 4.736e-13 1.901e-12 1.05e+09}

test place-2 {zero polynomial equals the second and third pole polynomial} -body {
    set placed [compensation::place [paper] 678e6]
    set worst 0.0
    foreach z [dict get $placed zero_polynomial] p [dict get $placed pole_polynomial] {
        set worst [expr {max($worst, abs($z / $p - 1.0))}]
    }
    set worst
} -match below -result 1e-9

test place-3 {Rm2 is half the real-pole bound, and the pair is double at the bound} -body {
    set params [paper]
    set placed [compensation::place $params 678e6]
    set bound [dict get $placed rm2_bound]
    dict with params {}
    set g [expr {$gmf + $gmL - $gm2 + $gm2 * $gmL * $bound}]
    set alpha [expr {($Co2 + $CL + $Co2 * $gmf * $bound) / $g}]
    set discriminant [expr {($alpha * $alpha - 4.0 * $CL * $Co2 * $bound / $g) / ($alpha * $alpha)}]
    list [expr {[dict get $placed Rm2] / $bound}] [expr {abs($discriminant) < 1e-9}] [format %.3g $bound]
} -result {0.5 1 449}

test place-4 {a bound case with larger gmL lowers Rm2} -body {
    set alone [dict get [compensation::place [paper] 678e6] Rm2]
    set bounded [dict get [compensation::place [paper] 678e6 -bound [list [paper gmL 30e-3]]] Rm2]
    expr {$bounded < 0.8 * $alone}
} -result 1

test place-5 {Rm2 above the bound fails} -body {
    compensation::place [paper] 678e6 -rm2 500
} -returnCodes error -match glob -result {*complex*}

test place-6 {no bound without Co2 fails unless Rm2 is given} -body {
    list [catch {compensation::place [paper Co2 0] 678e6}] [catch {compensation::place [paper Co2 0] 678e6 -rm2 200}]
} -result {1 0}

test place-7 {placed paper network keeps its margin in the nodal form} -body {
    set params [paper]
    set placed [compensation::place $params 678e6 -rm2 200]
    dict get [compensation::analyse [dict merge $params [dict filter $placed key Rm1 Cm1 Rm2 Cm2]]] pm_deg
} -match within -result {57.2 0.2}

test place-8 {Cm1 follows the loop's beta0} -body {
    set placed [compensation::place [paper beta0 0.5] 678e6]
    dict get $placed Cm1
} -match within -result {9.5070e-13 1e-16}


test place-9 {place command with a fixed Rm2} -body {
    run_script place [file join $cases paper_section4.params] 678meg -rm2 200
} -match glob -result {0 {Rm1 = 183.34*Cm1 = 1.90141e-12*Rm2 = 200*Cm2 = 4.7362*phase_margin_deg = 57.2*}}

test cli-1 {unknown command exits non-zero with the usage} -body {
    run_script plot
} -match glob -result {1 {*usage: compensation.tcl report PARAMS...*}}

cleanupTests
