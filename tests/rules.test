package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root rules layout_rules.py]
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
set cases [makeDirectory rules-[pid]]
exec $python [file join $root tests cases rules write_cases.py] $cases 2>@1

set rule_names {LU.b M1.e M1.f M2.e M2.f M3.e M3.f M4.e M4.f M5.e M5.f TM2.bR}

# RUN AND PARSE
proc run_rules {gds args} {
    set status 0
    try {
        set output [exec {*}$args $::python $::script $gds kholdo_core 2>@1]
    } trap CHILDSTATUS {output options} {
        set status [lindex [dict get $options -errorcode] 2]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

# Every line must parse, every rule must report, and the closing word must agree with the exit status.
proc parse {status output} {
    set found {}
    set closing {}
    foreach line [split $output \n] {
        if {[regexp {^(\S+) +[^:]+: 0 violations$} $line -> name]} {
            dict set found $name {}
        } elseif {[regexp {^(\S+) +[^:]+: (\d+) violations?, worst (\S+) um (?:beyond 20 um|short) at \((\S+), (\S+)\)$} \
                       $line -> name count worst x y]} {
            dict set found $name [list $count $worst $x $y]
        } elseif {[regexp {^LU\.b +[^:]+: (\d+) violations?, no substrate tie, N\+ Activ at \((\S+), (\S+)\)$} \
                       $line -> count x y]} {
            dict set found LU.b [list $count none $x $y]
        } elseif {[regexp {^(\S+) +[^:]+: not evaluated, } $line -> name]} {
            dict set found $name error
        } elseif {[regexp {^rules(?: on kholdo_core)?: (PASS|FAIL|ERROR)} $line -> closing]} {
        } else {
            error "unparsed line: $line"
        }
    }
    set expected [dict get {PASS 0 FAIL 1 ERROR 2} $closing]
    if {$status != $expected} {
        error "exit status $status with $closing"
    }
    if {$closing ne "ERROR" || [dict size $found]} {
        foreach name $::rule_names {
            if {![dict exists $found $name]} {
                error "no line for $name in: $output"
            }
        }
    }
    return [list $closing $found]
}

# Closing word and the rules with violations, as rule {count worst x y}
proc check {case} {
    lassign [parse {*}[run_rules [file join $::cases $case.gds]]] closing found
    set failing {}
    dict for {name result} $found {
        if {$result ne ""} {
            lappend failing $name $result
        }
    }
    return [list $closing $failing]
}

# Numbers agree within 2 nm, which is the grid of the worst-case search and of the markers.
proc near {expected actual} {
    set expected [string map {\{ " " \} " "} $expected]
    set actual [string map {\{ " " \} " "} $actual]
    if {[llength $expected] != [llength $actual]} {
        return 0
    }
    foreach want $expected got $actual {
        if {[string is double -strict $want] && [string is double -strict $got]} {
            if {abs($want - $got) > 0.002} {
                return 0
            }
        } elseif {$want ne $got} {
            return 0
        }
    }
    return 1
}
customMatch near near

# LU.B
test lu_b-1 {N+ Activ reaching 19.9 um from the tie passes} -body {
    check lu_inside
} -match near -result {PASS {}}

test lu_b-2 {N+ Activ reaching 20.1 um fails by 0.1 um at its far edge} -body {
    check lu_outside
} -match near -result {FAIL {LU.b {1 0.100 21.100 0.500}}}

test lu_b-3 {a corner 14.1 um off in x and y (19.94 um) passes} -body {
    check lu_diagonal_inside
} -match near -result {PASS {}}

test lu_b-4 {a corner 14.2 um off in x and y (20.08 um) fails, so the reach is round} -body {
    check lu_diagonal_outside
} -match near -result {FAIL {LU.b {1 0.082 15.200 15.200}}}

test lu_b-5 {worst of 0.3 um on the left and 0.6 um on the right} -body {
    check lu_worst_right
} -match near -result {FAIL {LU.b {2 0.600 21.600 0.500}}}

test lu_b-6 {worst of 0.6 um on the left and 0.3 um on the right} -body {
    check lu_worst_left
} -match near -result {FAIL {LU.b {2 0.600 -20.600 0.500}}}

test lu_b-7 {N+ Activ 19.9 um inside a tie ring passes} -body {
    check lu_ring_inside
} -match near -result {PASS {}}

test lu_b-8 {N+ Activ 20.1 um inside a tie ring fails} -body {
    check lu_ring_outside
} -match near -result {FAIL {LU.b {1 0.100 22.100 22.100}}}

test lu_b-9 {N+ Activ in NWell is an ntap and is not checked} -body {
    check lu_in_nwell
} -match near -result {PASS {}}

test lu_b-10 {P+ Activ in NWell is no substrate tie} -body {
    check lu_tie_in_nwell
} -match near -result {FAIL {LU.b {1 none 5.500 0.500}}}

test lu_b-11 {Activ under nSD block is not N+ Activ} -body {
    check lu_under_nsd_block
} -match near -result {PASS {}}

test lu_b-12 {N+ Activ with no tie at all fails} -body {
    check lu_no_tie
} -match near -result {FAIL {LU.b {1 none 0.500 0.500}}}

# METAL1
test metal1-1 {0.31 um lines 0.22 um apart over 1.1 um pass} -body {
    check m1_inside
} -match near -result {PASS {}}

test metal1-2 {0.31 um lines 0.21 um apart over 1.1 um fail by 0.01 um} -body {
    check m1_outside
} -match near -result {FAIL {M1.e {1 0.010 0.550 0.415}}}

test metal1-3 {0.21 um over a run of 0.9 um passes} -body {
    check m1_short
} -match near -result {PASS {}}

test metal1-4 {offset lines overlapping by 0.9 um pass} -body {
    check m1_offset_short
} -match near -result {PASS {}}

test metal1-5 {offset lines overlapping by 1.1 um fail} -body {
    check m1_offset_long
} -match near -result {FAIL {M1.e {1 0.010 2.550 0.415}}}

test metal1-6 {0.30 um lines are not wide} -body {
    check m1_narrow
} -match near -result {PASS {}}

test metal1-7 {one wide line beside a 0.16 um line is enough} -body {
    check m1_one_wide
} -match near -result {FAIL {M1.e {1 0.010 0.550 0.415}}}

test metal1-8 {a wide part 0.9 um long on a longer narrow line passes} -body {
    check m1_wide_end_short
} -match near -result {PASS {}}

test metal1-9 {a wide part 1.1 um long on a longer narrow line fails} -body {
    check m1_wide_end_long
} -match near -result {FAIL {M1.e {1 0.010 1.500 0.415}}}

test metal1-10 {worst of 0.21 um on the left and 0.20 um on the right} -body {
    check m1_worst_right
} -match near -result {FAIL {M1.e {2 0.020 5.550 0.410}}}

test metal1-11 {worst of 0.20 um on the left and 0.21 um on the right} -body {
    check m1_worst_left
} -match near -result {FAIL {M1.e {2 0.020 0.550 0.410}}}

test metal1-12 {10.1 um lines 0.6 um apart over 10.1 um pass} -body {
    check m1_ten_inside
} -match near -result {PASS {}}

test metal1-13 {10.1 um lines 0.59 um apart over 10.1 um fail} -body {
    check m1_ten_outside
} -match near -result {FAIL {M1.f {1 0.010 5.050 10.395}}}

# METAL2 TO METAL5
test metaln-1 {0.40 um lines 0.24 um apart over 1.1 um pass on Metal2 to Metal5} -body {
    check mn_inside
} -match near -result {PASS {}}

test metaln-2 {0.40 um lines 0.23 um apart fail on each of Metal2 to Metal5} -body {
    check mn_outside
} -match near -result {FAIL {M2.e {1 0.010 0.550 0.515} M3.e {1 0.010 0.550 30.515} M4.e {1 0.010 0.550 60.515} M5.e {1 0.010 0.550 90.515}}}

test metaln-3 {0.23 um over a run of 0.9 um passes} -body {
    check mn_short
} -match near -result {PASS {}}

test metaln-4 {0.39 um lines are not wide} -body {
    check mn_narrow
} -match near -result {PASS {}}

test metaln-5 {10.1 um lines 0.6 um apart over 10.1 um pass} -body {
    check mn_ten_inside
} -match near -result {PASS {}}

test metaln-6 {10.1 um lines 0.59 um apart over 10.1 um fail on each metal} -body {
    check mn_ten_outside
} -match near -result {FAIL {M2.f {1 0.010 5.050 10.395} M3.f {1 0.010 5.050 40.395} M4.f {1 0.010 5.050 70.395} M5.f {1 0.010 5.050 100.395}}}

test metaln-7 {0.59 um over a run of 9.9 um passes} -body {
    check mn_ten_short
} -match near -result {PASS {}}

test metaln-8 {10.0 um lines are not wide for the 0.6 um space} -body {
    check mn_ten_narrow
} -match near -result {PASS {}}

# TOPMETAL2
test topmetal2-1 {5.1 um lines 5 um apart over 50.1 um pass} -body {
    check tm2_inside
} -match near -result {PASS {}}

test topmetal2-2 {5.1 um lines 4.99 um apart over 50.1 um fail} -body {
    check tm2_outside
} -match near -result {FAIL {TM2.bR {1 0.010 25.050 7.595}}}

test topmetal2-3 {4.99 um over a run of 49.9 um passes} -body {
    check tm2_short
} -match near -result {PASS {}}

test topmetal2-4 {5.0 um lines are not wide} -body {
    check tm2_narrow
} -match near -result {PASS {}}

test topmetal2-5 {worst of 4.99 um on the left and 4.9 um on the right} -body {
    check tm2_worst_right
} -match near -result {FAIL {TM2.bR {2 0.100 85.050 7.550}}}

test topmetal2-6 {worst of 4.9 um on the left and 4.99 um on the right} -body {
    check tm2_worst_left
} -match near -result {FAIL {TM2.bR {2 0.100 25.050 7.550}}}

# BROKEN INPUTS
test input-1 {a missing GDS fails} -body {
    lassign [run_rules [file join $cases missing.gds]] status output
    list $status $output
} -match glob -result {2 {rules: ERROR, no GDS at *missing.gds}}

test input-2 {a text file in place of a GDS fails} -body {
    lassign [run_rules [file join $cases garbled.gds]] status output
    list $status $output
} -match glob -result {2 {rules: ERROR, cannot read *garbled.gds: *}}

test input-3 {a truncated GDS fails} -body {
    lassign [run_rules [file join $cases truncated.gds]] status output
    list $status $output
} -match glob -result {2 {rules: ERROR, cannot read *truncated.gds: *}}

test input-4 {a GDS without kholdo_core fails} -body {
    lassign [run_rules [file join $cases other_top.gds]] status output
    list $status $output
} -match glob -result {2 {rules: ERROR, *other_top.gds has no cell kholdo_core}}

test input-5 {a top cell with nothing on the rule layers fails} -body {
    lassign [run_rules [file join $cases empty.gds]] status output
    list $status $output
} -result {2 {rules: ERROR, kholdo_core has no shape on any layer that the rules read}}

test input-6 {a kit root without ihp-sg13g2 fails} -body {
    lassign [run_rules [file join $cases lu_inside.gds] env PDK_ROOT=[file join $cases nokit]] status output
    list $status $output
} -match glob -result {2 {rules: ERROR, cannot read the kit's layer table: *}}

test input-7 {a rule that cannot be measured is an error, never a zero} -body {
    lassign [parse {*}[run_rules [file join $cases coarse_grid.gds]]] closing found
    list $closing [dict get $found M2.e] [dict get $found M5.e] [dict get $found M2.f]
} -result {ERROR error error {}}

cleanupTests
