package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# A full-chip record with a known answer: every check passes, and the settling after the last
# normal frame is an exponential of 1 us, so it reads 1 us times ln 100.
proc full_chip_record {dir {changes {}}} {
    file mkdir $dir
    set params [open [file join $dir run.sp] w]
    puts $params "* record"
    set source [open [file join $::root benches full_chip_stimulus.inc] r]
    foreach line [split [read $source] \n] {
        if {[string match .param* $line]} { puts $params $line }
    }
    close $source
    close $params

    set vout {}
    set vin {}
    set current {}
    set atest {}
    set v1 {}
    for {set k 0} {$k <= 15300} {incr k} {
        set t [expr {$k * 1e-7}]
        set us [expr {$k * 0.1}]
        set supply [expr {$us >= 190 && $us < 295 ? 1.3 : 3.0}]
        if {$us >= 210 && $us < 295} {
            set output 1.29
        } elseif {$us >= 350 && $us < 390} {
            set output 0.0
        } elseif {$us >= 390 && $us < 440} {
            set output [expr {1.2 * (1 - exp(-($us - 390) / 1.0))}]
        } elseif {$us >= 440} {
            set output 0.01
        } else {
            set output 1.2
        }
        set drawn [expr {($us >= 250 && $us < 290) || ($us >= 350 && $us < 390) ? 0.2e-6 : 100e-6}]
        foreach {name value} $changes {
            lassign $value from to level
            if {$us >= $from && $us < $to} { set $name $level }
        }
        lappend vout "$t $output"
        lappend vin "$t $supply"
        lappend current "$t $drawn"
        lappend atest "$t 0.8"
        lappend v1 "$t 0.8"
    }
    foreach {name rows} [list vout.txt $vout vin.txt $vin vin_current.txt $current atest.txt $atest v1.txt $v1] {
        set channel [open [file join $dir $name] w]
        puts $channel "time value"
        puts $channel [join $rows \n]
        close $channel
    }
}

proc post {dir bench} {
    set ::env(SIGNOFF_DIR) $dir
    catch {exec tclsh [file join $::root benches post.tcl] $bench 2>@1} output
    return $output
}

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

test full_chip-1 {a record that meets every check counts no failure} -body {
    set dir [file join [temporaryDirectory] good]
    full_chip_record $dir
    set output [post $dir full_chip]
    set settle [figure_of $output normal_settle_us]
    list [figure_of $output failures] [expr {abs($settle - log(100)) < 0.1}] [format %.3f [figure_of $output pass_on_error_pct]]
} -result {0 1 0.769}

test full_chip-2 {an output off by 0.2 V at the low-load check is one failure} -body {
    set dir [file join [temporaryDirectory] low]
    full_chip_record $dir {output {39 41 1.0}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [format %.2f [figure_of $output low_load_error_pct]]
} -result {1 16.67}

test full_chip-3 {current drawn in power down is caught} -body {
    set dir [file join [temporaryDirectory] down]
    full_chip_record $dir {drawn {360 390 5e-6}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [format %.2f [figure_of $output power_down_current_ua]]
} -result {1 5.00}

test full_chip-4 {a missing waveform stops the bench with no failure count, so its rows fail} -body {
    set dir [file join [temporaryDirectory] missing]
    full_chip_record $dir
    file delete [file join $dir atest.txt]
    set output [post $dir full_chip]
    list [figure_of $output failures] [regexp {no table .*atest.txt} $output]
} -result {{no failures} 1}

test full_chip-5 {an overshoot at a mode change is caught} -body {
    set dir [file join [temporaryDirectory] overshoot]
    full_chip_record $dir {output {391 392 1.4}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [figure_of $output mode_change_vout_max_v]
} -result {1 1.4}

test full_chip-6 {the pass-on interval, where vout follows vin, is no mode-change overshoot} -body {
    set dir [file join [temporaryDirectory] passon]
    full_chip_record $dir {output {215 235 1.35}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [figure_of $output mode_change_vout_max_v]
} -result {0 1.2}

test post-1 {an unknown bench fails} -body {
    post [temporaryDirectory] nobench
} -match glob -result {*unknown bench*}

foreach dir {good low down missing overshoot passon} {
    file delete -force [file join [temporaryDirectory] $dir]
}
cleanupTests
