set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

namespace eval record {
    variable nominal 1.2
    variable band 0.01              ;# settling band, a share of the final value
    variable accuracy 0.02          ;# the specification's output accuracy, for the level it rests at
    variable flat_window 5e-6
    variable quiet 20e-6            ;# a flat load this long separates two changes
    variable longest_step 10e-6
    variable undershoot_limit 0.25
    variable undershoot_from 0.1e-3
    variable undershoot_to 5e-3
    variable undershoot_edge 1e-6
    variable settling_limit 20e-6
}

# LOAD PROFILE

# The points {t i} of the iload PWL in a deck, continuation lines joined
proc record::load_profile {deck} {
    set text [string map {"\n+" " "} [measure::read_file $deck deck]]
    if {![regexp -line -nocase {^iload\s+\S+\s+\S+\s+pwl\s*\(([^)]*)\)} $text -> list]} {
        error "record: $deck has no iload PWL"
    }
    set fields [regexp -all -inline {\S+} $list]
    if {[llength $fields] < 4 || [llength $fields] % 2} {
        error "record: the iload PWL in $deck is not a list of time and current pairs"
    }
    set profile {}
    set previous -Inf
    foreach {time current} $fields {
        set t [measure::spice_number $time -nounits]
        set i [measure::spice_number $current -nounits]
        if {$t <= $previous} {
            error "record: the iload PWL in $deck does not rise in time at $time"
        }
        set previous $t
        lappend profile [list $t $i]
    }
    return $profile
}

# Load changes: runs of moving segments that no flat stretch of quiet seconds or more separates.
# Each is a dict of start, end, from, to, peak, segments and rises.
proc record::changes {profile quiet} {
    set changes {}
    set change {}
    foreach point [lrange $profile 1 end] previous [lrange $profile 0 end-1] {
        lassign $previous t0 i0
        lassign $point t1 i1
        if {$i1 == $i0} continue
        if {$change ne {} && $t0 - [dict get $change end] < $quiet} {
            dict set change end $t1
            dict set change to $i1
            dict set change peak [expr {max([dict get $change peak], $i1)}]
            dict incr change segments
            dict incr change rises [expr {$i1 > $i0}]
            continue
        }
        if {$change ne {}} { lappend changes $change }
        set change [dict create start $t0 end $t1 from $i0 to $i1 peak [expr {max($i0, $i1)}] \
                        segments 1 rises [expr {$i1 > $i0}]]
    }
    if {$change eq {}} {
        error "record: the load never changes"
    }
    lappend changes $change
}

proc record::label {change} {
    dict with change {
        if {$segments == 1} {
            return [format "%g to %g mA in %g us" [expr {$from * 1e3}] [expr {$to * 1e3}] [expr {($end - $start) * 1e6}]]
        }
        return [format "%d pulses of %g mA from %g mA" $rises [expr {$peak * 1e3}] [expr {$from * 1e3}]]
    }
}

# WAVEFORM FIGURES

proc record::extremes {wave from to} {
    set low {}
    set high {}
    foreach point [measure::window $wave $from $to] {
        lassign $point t v
        if {$low eq {} || $v < $low} { set low $v; set low_at $t }
        if {$high eq {} || $v > $high} { set high $v; set high_at $t }
    }
    dict create low $low low_at $low_at high $high high_at $high_at
}

# Signed largest distance from level, and when
proc record::deviation {wave from to level} {
    set worst {}
    foreach point [measure::window $wave $from $to] {
        lassign $point t v
        if {$worst eq {} || abs($v - $level) > abs($worst)} {
            set worst [expr {$v - $level}]
            set at $t
        }
    }
    list $worst $at
}

# The figures of one change, which lasts until stop, the next change's start. A change that does
# not come to rest before stop gets its reason in place of a settling time.
proc record::assess {wave change stop} {
    variable nominal
    variable band
    variable accuracy
    variable flat_window
    variable longest_step
    variable undershoot_limit
    variable undershoot_from
    variable undershoot_to
    variable undershoot_edge
    variable settling_limit
    set start [dict get $change start]
    set row [dict create label [label $change] start $start]
    lassign [deviation $wave $start $stop $nominal] worst at
    dict set row deviation $worst
    dict set row at $at
    dict set row undershoot [expr {[measure::value_at $wave $start] - [measure::minimum $wave $start $stop]}]
    set window [measure::window $wave $start $stop]
    if {[catch {measure::settling $window $start $nominal $accuracy $band $flat_window} settling]} {
        dict set row settling {}
        dict set row unsettled [regsub {^measure: } $settling {}]
    } else {
        dict set row settling $settling
    }

    set limits {}
    set misses 0
    set single [expr {[dict get $change segments] == 1}]
    set edge [expr {[dict get $change end] - $start}]
    if {$single && abs([dict get $change from] - $undershoot_from) < 1e-9 && abs([dict get $change to] - $undershoot_to) < 1e-9
        && $edge <= $undershoot_edge * 1.001} {
        lappend limits [format "undershoot %g mV" [expr {$undershoot_limit * 1e3}]]
        incr misses [expr {[dict get $row undershoot] > $undershoot_limit}]
    }
    if {$single && $edge <= $longest_step * 1.001} {
        lappend limits [format "settling %g us" [expr {$settling_limit * 1e6}]]
        incr misses [expr {[dict get $row settling] eq {} || [dict get $row settling] > $settling_limit}]
    }
    dict set row limits $limits
    dict set row status [expr {$limits eq {} ? "" : ($misses ? "MISS" : "PASS")}]
    return $row
}

# Total analysis time is ngspice's count of user CPU seconds in the analysis.
proc record::cpu_time {log_text} {
    if {![regexp -line {^Total analysis time \(seconds\) = (\S+)\s*$} $log_text -> seconds]
        || ![string is double -strict $seconds]} {
        error "record: the ngspice log gives no analysis time"
    }
    return $seconds
}

proc record::check_log {log_text} {
    if {[regexp -line -nocase {^.*(\merror\M|out of bounds|singular matrix|timestep too small).*$} $log_text line]} {
        error "record: ngspice: [string trim $line]"
    }
    measure::refuse_transient_op $log_text
}

# Figures of a finished run: the waveform table, the deck that ran and its log
proc record::measure_run {table deck log} {
    variable quiet
    set log_text [measure::read_file $log "ngspice log"]
    check_log $log_text
    set wave [measure::read_table $table 2]
    set end [lindex $wave end 0]
    set profile [load_profile $deck]
    if {$end < [lindex $profile end 0] * (1 - 1e-9)} {
        error [format "record: the record ends at %g s, before the load profile at %g s" $end [lindex $profile end 0]]
    }
    set changes [changes $profile $quiet]
    set result [extremes $wave [lindex $wave 0 0] $end]
    dict set result cpu [cpu_time $log_text]
    dict set result points [llength $wave]
    dict set result end $end
    set rows {}
    foreach change $changes next [lrange $changes 1 end] {
        set stop [expr {$next eq {} ? $end : [dict get $next start]}]
        if {$stop <= [dict get $change end]} {
            error "record: the record ends before the change at [dict get $change start] s is over"
        }
        lappend rows [assess $wave $change $stop]
    }
    dict set result rows $rows
    return $result
}

# RUN

proc record::run {model_dir run_dir} {
    foreach name {model.params header.spice cells.spice .spiceinit} {
        if {![file readable [file join $model_dir $name]]} {
            error "record: the model bench left no $name in $model_dir"
        }
    }
    file mkdir $run_dir
    foreach name {model.params .spiceinit} {
        file copy -force [file join $model_dir $name] [file join $run_dir $name]
    }
    foreach name {profile.txt profile.log} {
        file delete [file join $run_dir $name]
    }

    set lines [split [measure::read_file [file join $::root model profile.sp] deck] \n]
    set deck [lindex $lines 0]\n
    foreach name {header.spice cells.spice} {
        append deck ".include [file normalize [file join $model_dir $name]]\n"
    }
    append deck [join [lrange $lines 1 end] \n]
    set path [file join $run_dir profile.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel

    set ::env(ROOT) $::root
    set status [catch {exec sh -c "cd '$run_dir' && ngspice -b profile.sp > profile.log 2>&1"} message]
    set log [file join $run_dir profile.log]
    if {$status} {
        if {![file readable $log] || ![catch {check_log [measure::read_file $log log]} reason]} {
            set reason "record: ngspice failed on the profile: [string trim $message]"
        }
        error "$reason (log in `$log`)"
    }
    measure_run [file join $run_dir profile.txt] $path $log
}

# DOCUMENT

proc record::preamble {} {
    return "<!-- written by make model-record (model/record.tcl); edits here are overwritten -->\n# Model record\n\n"
}

proc record::document {result model_dir run_dir} {
    variable nominal
    variable band
    set rows [dict get $result rows]
    set misses [llength [lsearch -all -exact [lmap row $rows {dict get $row status}] MISS]]
    set text [preamble]
    append text "The Verilog-A model of the regulator ran a 1 ms load profile at tt, with the parameters that one\n"
    append text "run of the model bench fitted at tt (`$model_dir/model.params`). The profile is the PWL load of\n"
    append text "`model/profile.sp`: steps between 0, 0.1, 1 and 5 mA with 1 us edges, a burst of 5 mA pulses,\n"
    append text "a ramp from 0 to 5 mA over 200 us and a step back to 0 with a 10 us edge. Every figure here is\n"
    append text "the model's, not the transistors'. The run is in `$run_dir`.\n\n"
    append text [format "Result: %s.\n\n" [expr {$misses ? "$misses of the load changes MISS a limit" : "every limit that applies is met"}]]
    append text "| figure | value | at |\n|---|---|---|\n"
    append text [format "| lowest vout | %.4f V | %.2f us |\n" [dict get $result low] [expr {[dict get $result low_at] * 1e6}]]
    append text [format "| highest vout | %.4f V | %.2f us |\n" [dict get $result high] [expr {[dict get $result high_at] * 1e6}]]
    append text [format "| CPU time of the analysis, as ngspice counts it | %.3f s | |\n" [dict get $result cpu]]
    append text [format "| time points | %d | |\n\n" [dict get $result points]]
    append text "## Load changes\n\n"
    append text "A change lasts until the next one starts. The deviation is the largest distance of vout from\n"
    append text [format "%g V in that time, and the undershoot is the largest drop below the level at the change's start.\n" $nominal]
    append text [format "Settling runs from the start of the change until vout last lies outside %g%% of the level it\n" [expr {$band * 100}]]
    append text "rests at before the next change. The specification's undershoot limit applies to the 0.1 to 5 mA\n"
    append text "step with a 1 us edge, and its settling limit to every step.\n\n"
    append text "| change | start (us) | deviation (mV) | at (us) | undershoot (mV) | settling (us) | limit | status |\n"
    append text "|---|---|---|---|---|---|---|---|\n"
    foreach row $rows {
        if {[dict get $row settling] eq {}} {
            set settling "not settled: [dict get $row unsettled]"
        } else {
            set settling [format %.2f [expr {[dict get $row settling] * 1e6}]]
        }
        append text [format "| %s | %.1f | %+.1f | %.2f | %.1f | %s | %s | %s |\n" [dict get $row label] \
                         [expr {[dict get $row start] * 1e6}] [expr {[dict get $row deviation] * 1e3}] \
                         [expr {[dict get $row at] * 1e6}] [expr {[dict get $row undershoot] * 1e3}] $settling \
                         [join [dict get $row limits] ", "] [dict get $row status]]
    }
    return $text
}

proc record::failed_document {reason {log_tail {}}} {
    set text [preamble]
    append text "The record FAILED and has no figures: $reason\n"
    if {$log_tail ne {}} {
        append text "\nThe last lines of the model bench's output:\n\n```\n$log_tail\n```\n"
    }
    return $text
}

proc record::write_document {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc record::tail {path count} {
    if {![file readable $path]} { return "" }
    join [lrange [split [string trim [measure::read_file $path log]] \n] end-[expr {$count - 1}] end] \n
}

# Arguments: the model bench's exit status and output, its run folder, a run folder for the
# profile, and the document. The document is written in every case, and a failed run or a missed
# limit exits with 1 after it.
proc record::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh model/record.tcl BENCH_STATUS BENCH_LOG MODEL_DIR RUN_DIR DOCUMENT"
    }
    lassign $arguments status bench_log model_dir run_dir document
    if {$status ne "0"} {
        set reason "the model bench at tt exited with status $status (output in `$bench_log`)."
        write_document $document [failed_document $reason [tail $bench_log 10]]
        puts stderr "model record: FAILED, $reason"
        return 1
    }
    if {[catch {run $model_dir $run_dir} result]} {
        set reason [string map [list "$::root/" ""] $result]
        write_document $document [failed_document $reason]
        puts stderr "model record: FAILED, $reason"
        return 1
    }
    write_document $document [document $result $model_dir $run_dir]
    set statuses [lmap row [dict get $result rows] {dict get $row status}]
    puts [format "model record: %d PASS, %d MISS, written to %s" [llength [lsearch -all -exact $statuses PASS]] \
              [llength [lsearch -all -exact $statuses MISS]] $document]
    expr {"MISS" in $statuses}
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {record::main $::argv} code]} {
        puts stderr $code
        exit 2
    }
    exit $code
}
