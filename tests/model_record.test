package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model record.tcl]

# HELPERS

proc write_file {name text} {
    set path [makeFile {} record_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# 1.2 V with a dip of depth A, A x e^(1 - x) with x = (t - start) / tau, deepest at start + tau.
# Samples every step up to stop; a negative depth makes a bump.
proc alpha_wave {start depth tau stop {step 20e-9}} {
    set wave {}
    for {set k 0} {$k * $step <= $stop * (1 + 1e-12)} {incr k} {
        set t [expr {$k * $step}]
        set x [expr {($t - $start) / $tau}]
        lappend wave [list $t [expr {$x <= 0 ? 1.2 : 1.2 - $depth * $x * exp(1 - $x)}]]
    }
    return $wave
}

# Time after start at which the dip has come back to within band of 1.2 V, by bisection on its tail
proc alpha_settling {depth tau band} {
    set low 1.0
    set high 100.0
    for {set i 0} {$i < 100} {incr i} {
        set x [expr {0.5 * ($low + $high)}]
        if {$depth * $x * exp(1 - $x) > $band} { set low $x } else { set high $x }
    }
    expr {$tau * $x}
}

proc table_text {wave} {
    set text " time            v(vout)\n"
    foreach point $wave {
        append text [format " %.8e  %.8e\n" {*}$point]
    }
    return $text
}

proc step {from to start edge} {
    dict create start $start end [expr {$start + $edge}] from $from to $to peak [expr {max($from, $to)}] \
        segments 1 rises [expr {$to > $from}]
}

# A dip of the given depth at 10 us and a bump at 30 us, both 1 us wide
proc dip_and_bump {dip bump} {
    lmap point [alpha_wave 10e-6 $dip 1e-6 60e-6] {
        lassign $point t v
        list $t [expr {$t < 30e-6 ? $v : $v + $bump * (($t - 30e-6) / 1e-6) * exp(1 - ($t - 30e-6) / 1e-6)}]
    }
}

set clean_log "No. of Data Rows : 5000\nTotal analysis time (seconds) = 0.381\nNote: Simulation executed from .control section\n"

# LOAD PROFILE

test load_profile-1 {a PWL over continuation lines, with SPICE scales} -body {
    set deck [write_file profile.sp "* t\niload vout 0 pwl(0 0 10u 0\n+ 11u 0.1m 30u 0.1m\n+ 31u 5m)\n.end\n"]
    lmap point [record::load_profile $deck] {format "%g %g" {*}$point}
} -result {{0 0} {1e-05 0} {1.1e-05 0.0001} {3e-05 0.0001} {3.1e-05 0.005}}

test load_profile-2 {the project's profile parses, with 1 ms of load} -body {
    set profile [record::load_profile [file join $root model profile.sp]]
    list [lindex $profile end 0] [tcl::mathfunc::max {*}[lmap point $profile {lindex $point 1}]]
} -result {0.001 0.005}

test load_profile-3 {a deck without an iload PWL, or a missing deck, fails} -body {
    list [catch {record::load_profile [write_file nopwl.sp "* t\niload vout 0 5m\n.end\n"]} message] $message \
        [catch {record::load_profile [file join [temporaryDirectory] record_absent.sp]}]
} -match glob -result {1 {record: * has no iload PWL} 1}

test load_profile-4 {an odd count, a garbled number or time that does not rise fails} -body {
    list [catch {record::load_profile [write_file odd.sp "iload vout 0 pwl(0 0 10u)\n"]}] \
        [catch {record::load_profile [write_file garbled.sp "iload vout 0 pwl(0 0 10u 5mA)\n"]}] \
        [catch {record::load_profile [write_file back.sp "iload vout 0 pwl(0 0 10u 1m 10u 2m 5u 0)\n"]} message] $message
} -match glob -result {1 1 1 {record: * does not rise in time at 10u}}

# LOAD CHANGES

test changes-1 {steps, a burst and a ramp, with their ends} -body {
    set profile {{0 0} {10e-6 0} {11e-6 1e-4} {40e-6 1e-4} {41e-6 5e-3} {70e-6 5e-3} {71e-6 0}
                 {100e-6 0} {101e-6 5e-3} {103e-6 5e-3} {104e-6 0} {110e-6 0} {111e-6 5e-3} {113e-6 5e-3} {114e-6 0}
                 {200e-6 0} {400e-6 5e-3} {500e-6 5e-3}}
    lmap change [record::changes $profile 20e-6] {
        list [format %g [dict get $change start]] [format %g [dict get $change end]] [dict get $change segments] \
            [dict get $change rises] [record::label $change]
    }
} -result {{1e-05 1.1e-05 1 1 {0 to 0.1 mA in 1 us}} {4e-05 4.1e-05 1 1 {0.1 to 5 mA in 1 us}} {7e-05 7.1e-05 1 0 {5 to 0 mA in 1 us}} {0.0001 0.000114 4 2 {2 pulses of 5 mA from 0 mA}} {0.0002 0.0004 1 1 {0 to 5 mA in 200 us}}}

test changes-2 {a flat stretch just shorter than quiet joins two changes, one as long parts them} -body {
    set joined {{0 0} {10e-6 0} {11e-6 1e-3} {30.5e-6 1e-3} {31.5e-6 0} {60e-6 0}}
    set parted {{0 0} {10e-6 0} {11e-6 1e-3} {31e-6 1e-3} {32e-6 0} {60e-6 0}}
    list [llength [record::changes $joined 20e-6]] [llength [record::changes $parted 20e-6]]
} -result {1 2}

test changes-3 {a load that never changes fails} -body {
    record::changes {{0 1e-3} {1e-3 1e-3}} 20e-6
} -returnCodes error -result {record: the load never changes}

# WAVEFORM FIGURES

test extremes-1 {lowest and highest with their times, in both orders} -body {
    set dip_first [lmap point [alpha_wave 10e-6 0.08 1e-6 60e-6] {
        lassign $point t v
        list $t [expr {$t < 30e-6 ? $v : $v + 0.03 * (($t - 30e-6) / 1e-6) * exp(1 - ($t - 30e-6) / 1e-6)}]
    }]
    set bump_first [lmap point [alpha_wave 40e-6 0.08 1e-6 60e-6] {
        lassign $point t v
        list $t [expr {$t < 10e-6 ? $v : $v + 0.03 * (($t - 10e-6) / 1e-6) * exp(1 - ($t - 10e-6) / 1e-6)}]
    }]
    set one [record::extremes $dip_first 0 60e-6]
    set two [record::extremes $bump_first 0 60e-6]
    list [near [dict get $one low] 1.12 1e-7] [near [dict get $one low_at] 11e-6 1e-12] \
        [near [dict get $one high] 1.23 1e-7] [near [dict get $one high_at] 31e-6 1e-12] \
        [near [dict get $two low] 1.12 1e-7] [near [dict get $two low_at] 41e-6 1e-12] \
        [near [dict get $two high] 1.23 1e-7] [near [dict get $two high_at] 11e-6 1e-12]
} -result {1 1 1 1 1 1 1 1}

test extremes-2 {a window outside the waveform fails} -body {
    record::extremes [alpha_wave 10e-6 0.08 1e-6 30e-6] 0 40e-6
} -returnCodes error -match glob -result {measure: window *}

test deviation-1 {the larger of a dip and a bump, with its sign and time, in both orders} -body {
    lassign [record::deviation [dip_and_bump 0.05 0.03] 0 60e-6 1.2] first first_at
    lassign [record::deviation [dip_and_bump 0.03 0.05] 0 60e-6 1.2] second second_at
    list [format %.6f $first] [format %.2f [expr {$first_at * 1e6}]] [format %.6f $second] [format %.2f [expr {$second_at * 1e6}]]
} -result {-0.050000 11.00 0.050000 31.00}

# ONE CHANGE

test assess-1 {the 0.1 to 5 mA step: undershoot, deviation and settling of a known dip} -body {
    set wave [alpha_wave 10e-6 0.1 2e-6 70e-6]
    set row [record::assess $wave [step 1e-4 5e-3 10e-6 1e-6] 70e-6]
    set expected [alpha_settling 0.1 2e-6 0.012]
    list [dict get $row label] [format %.6f [dict get $row undershoot]] [format %.6f [dict get $row deviation]] \
        [format %.2f [expr {[dict get $row at] * 1e6}]] [near [dict get $row settling] $expected 40e-9] \
        [dict get $row limits] [dict get $row status]
} -result {{0.1 to 5 mA in 1 us} 0.100000 -0.100000 12.00 1 {{undershoot 250 mV} {settling 20 us}} PASS}

test assess-2 {an undershoot over 250 mV misses} -body {
    set row [record::assess [alpha_wave 10e-6 0.3 1e-6 70e-6] [step 1e-4 5e-3 10e-6 1e-6] 70e-6]
    list [format %.3f [dict get $row undershoot]] [dict get $row status]
} -result {0.300 MISS}

test assess-3 {a settling over 20 us misses, and the one at 9.4 us passes} -body {
    set slow [record::assess [alpha_wave 10e-6 0.1 5e-6 90e-6] [step 1e-3 0 10e-6 1e-6] 90e-6]
    set fast [record::assess [alpha_wave 10e-6 0.1 2e-6 90e-6] [step 1e-3 0 10e-6 1e-6] 90e-6]
    list [near [dict get $slow settling] [alpha_settling 0.1 5e-6 0.012] 40e-9] [dict get $slow limits] [dict get $slow status] \
        [dict get $fast status]
} -result {1 {{settling 20 us}} MISS PASS}

test assess-4 {an output still moving at the next change is not settled and misses} -body {
    set wave [lmap point [alpha_wave 10e-6 0.0 1e-6 70e-6] {
        lassign $point t v
        list $t [expr {$t < 50e-6 ? $v : $v - 1e3 * ($t - 50e-6)}]
    }]
    set row [record::assess $wave [step 1e-4 1e-3 10e-6 1e-6] 70e-6]
    list [dict get $row settling] [string match {*moves*} [dict get $row unsettled]] [dict get $row status]
} -result {{} 1 MISS}

test assess-5 {no limit for a ramp, a burst or a step of slower edge than 1 us to 5 mA} -body {
    set wave [alpha_wave 10e-6 0.02 2e-6 300e-6]
    set ramp [record::assess $wave [step 0 5e-3 10e-6 200e-6] 300e-6]
    set burst [record::assess $wave [dict create start 10e-6 end 30e-6 from 0 to 0 peak 5e-3 segments 8 rises 4] 300e-6]
    set slow [record::assess $wave [step 1e-4 5e-3 10e-6 2e-6] 300e-6]
    list [dict get $ramp limits] [dict get $ramp status] [dict get $burst limits] [dict get $burst label] \
        [dict get $slow limits] [dict get $slow status]
} -result {{} {} {} {4 pulses of 5 mA from 0 mA} {{settling 20 us}} PASS}

# LOG

test cpu_time-1 {the analysis time from the log} -body {
    record::cpu_time $clean_log
} -result 0.381

test cpu_time-2 {a log without the analysis time, or with a garbled one, fails} -body {
    list [catch {record::cpu_time "No. of Data Rows : 5000\n"} message] $message \
        [catch {record::cpu_time "Total analysis time (seconds) = n/a\n"}]
} -result {1 {record: the ngspice log gives no analysis time} 1}

test check_log-1 {errors, a stalled step and a transient operating point fail, a clean log passes} -body {
    list [catch {record::check_log "Error: unknown subckt: nregulator\n"}] \
        [catch {record::check_log "doAnalyses: TRAN:  Timestep too small; time = 1e-05\n"}] \
        [catch {record::check_log "Note: Transient op started\n"}] \
        [catch {record::check_log "ERROR: fatal error in ngspice, exit(1)\n"}] \
        [catch {record::check_log "Parameter vlin1 is out of bounds!\n"}] [record::check_log $clean_log]
} -result {1 1 1 1 1 {}}

# WHOLE RUN

set run_deck "* t\niload vout 0 pwl(0 0 10u 0 11u 0.1m 40u 0.1m 41u 5m 100u 5m)\n.end\n"

proc two_step_wave {} {
    lmap point [alpha_wave 10e-6 0.01 1e-6 100e-6] {
        lassign $point t v
        set x [expr {($t - 40e-6) / 2e-6}]
        list $t [expr {$x <= 0 ? $v : $v - 0.1 * $x * exp(1 - $x)}]
    }
}

test measure_run-1 {the figures of a whole run} -body {
    set table [write_file run.txt [table_text [two_step_wave]]]
    set result [record::measure_run $table [write_file run.sp $run_deck] [write_file run.log $clean_log]]
    set rows [dict get $result rows]
    list [format %.4f [dict get $result low]] [format %.1f [expr {[dict get $result low_at] * 1e6}]] \
        [format %.4f [dict get $result high]] [dict get $result cpu] [llength $rows] \
        [lmap row $rows {dict get $row label}] [lmap row $rows {format %.1f [expr {[dict get $row undershoot] * 1e3}]}] \
        [lmap row $rows {dict get $row status}]
} -result {1.1000 42.0 1.2000 0.381 2 {{0 to 0.1 mA in 1 us} {0.1 to 5 mA in 1 us}} {10.0 100.0} {PASS PASS}}

test measure_run-2 {a missing or garbled table fails} -body {
    set deck [write_file run.sp $run_deck]
    set log [write_file run.log $clean_log]
    set lines [split [table_text [two_step_wave]] \n]
    list [catch {record::measure_run [file join [temporaryDirectory] record_none.txt] $deck $log}] \
        [catch {record::measure_run [write_file bad.txt [join [lreplace $lines 200 200 " 3.98e-06 nan"] \n]] $deck $log}] \
        [catch {record::measure_run [write_file short.txt [join [lrange $lines 0 2000] \n]] $deck $log} message] $message
} -result {1 1 1 {record: the record ends at 3.998e-05 s, before the load profile at 0.0001 s}}

test measure_run-3 {a missing or failed log fails} -body {
    set table [write_file run.txt [table_text [two_step_wave]]]
    set deck [write_file run.sp $run_deck]
    list [catch {record::measure_run $table $deck [file join [temporaryDirectory] record_none.log]}] \
        [catch {record::measure_run $table $deck [write_file failed.log "Error on line 3\n$clean_log"]}]
} -result {1 1}

# DOCUMENT

test main-1 {a failed model bench writes a failed record and exits 1} -cleanup {
    file delete $document
} -body {
    set document [file join [temporaryDirectory] record_failed.md]
    set log [write_file bench.log "model tt: model bench: ngspice failed on core_dc\n"]
    set code [record::main [list 1 $log [temporaryDirectory] [file join [temporaryDirectory] record_run] $document]]
    set lines [split [measure::read_file $document document] \n]
    list $code [string match {<!-- written by make model-record (model/record.tcl)*} [lindex $lines 0]] \
        [string match {*FAILED*status 1*} [join $lines]] [string match {*failed on core_dc*} [join $lines]]
} -match glob -result {1 1 1 1} -errorOutput {model record: FAILED, the model bench at tt exited with status 1*}

test main-2 {a model run without its parameters writes a failed record and exits 1} -cleanup {
    file delete $document
    removeDirectory record_empty
} -body {
    set document [file join [temporaryDirectory] record_failed.md]
    set empty [makeDirectory record_empty]
    set code [record::main [list 0 none $empty [file join [temporaryDirectory] record_run] $document]]
    list $code [string match {*FAILED*no model.params*} [measure::read_file $document document]]
} -match glob -result {1 1} -errorOutput {model record: FAILED, record: the model bench left no model.params*}

test main-3 {a wrong argument count fails} -body {
    record::main {0 log dir}
} -returnCodes error -match glob -result {usage: *}

test document-1 {the table of a run, with its first line and a row per change} -body {
    set table [write_file run.txt [table_text [two_step_wave]]]
    set result [record::measure_run $table [write_file run.sp $run_deck] [write_file run.log $clean_log]]
    set lines [split [record::document $result build/model_run build/profile_run] \n]
    list [string match {<!-- written by make model-record*} [lindex $lines 0]] \
        [llength [lsearch -all -glob $lines {| 0*mA in 1 us |*}]] \
        [lsearch -inline -glob $lines {| 0.1 to 5 mA*}] [lsearch -inline -glob $lines {| lowest vout*}]
} -result {1 2 {| 0.1 to 5 mA in 1 us | 40.0 | -100.0 | 42.00 | 100.0 | 9.30 | undershoot 250 mV, settling 20 us | PASS |} {| lowest vout | 1.1000 V | 42.00 us |}}

cleanupTests
