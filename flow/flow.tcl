package require Tcl 8.6

set flow_dir [file dirname [file normalize [info script]]]
source [file join [file dirname $flow_dir] tcl measure.tcl]

# REPORT PARSING
proc flow_slack {text what} {
    if {![string is double -strict $text] || [regexp -nocase {nan|inf} $text]
            || abs($text) >= 1e6} {
        error "$what is not a slack: '$text'"
    }
    return [expr {double($text)}]
}

proc flow_count {text what} {
    if {![string is digit -strict $text]} {
        error "$what is not a count: '$text'"
    }
    return [scan $text %d]
}

# Lines "setup_slack_ns X" and "hold_slack_ns Y", once each, as the timing script writes them
proc corner_slacks {path} {
    set slacks {}
    foreach line [split [measure::read_file $path "corner report"] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2 || [lindex $line 0] ni {setup_slack_ns hold_slack_ns}} {
            error "unparsed line in $path: '$line'"
        }
        lassign $line name value
        if {[dict exists $slacks $name]} {
            error "$name twice in $path"
        }
        dict set slacks $name [flow_slack $value "$name in $path"]
    }
    foreach name {setup_slack_ns hold_slack_ns} {
        if {![dict exists $slacks $name]} {
            error "no $name in $path"
        }
    }
    return $slacks
}

# Corner name to its slacks, reduced to the least setup and the least hold slack
proc worst_slacks {corners} {
    if {[dict size $corners] == 0} {
        error "no corner was timed"
    }
    set worst {}
    dict for {corner slacks} $corners {
        foreach name {setup_slack_ns hold_slack_ns} {
            set value [dict get $slacks $name]
            if {![dict exists $worst $name] || $value < [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
    }
    return $worst
}

# The detailed router prints a count after every iteration, and the last one stands
proc router_violations {path} {
    set matches [regexp -all -inline -line {Number of violations = (\S+?)\.?$} \
        [measure::read_file $path "detailed-route log"]]
    if {[llength $matches] == 0} {
        error "no violation count in $path"
    }
    return [flow_count [lindex $matches end] "violation count in $path"]
}

# check_drc writes three lines a marker, and an empty file when the layout is clean
proc drc_markers {path} {
    set markers 0
    set boxes 0
    foreach line [split [measure::read_file $path "DRC report"] \n] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr markers
        } elseif {[regexp {^\s+bbox = \(} $line]} {
            incr boxes
        } elseif {![regexp {^\s+srcs:} $line]} {
            error "unparsed line in $path: '$line'"
        }
    }
    if {$boxes != $markers} {
        error "$markers markers with $boxes boxes in $path"
    }
    return $markers
}

# A name that matches nothing, or a port or endpoint left unconstrained, is a warning of the timer
proc timing_log_clean {path} {
    foreach line [split [measure::read_file $path "timing log"] \n] {
        if {[regexp {^(Warning|Error|\[WARNING|\[ERROR)} $line]} {
            error "[file tail $path]: $line"
        }
    }
}

# Lines "NAME: value" from the flow's print-NAME targets
proc make_variable {text name} {
    if {![regexp -line "^$name: (.+)\$" $text -> value] || [string trim $value] eq ""} {
        error "the flow gives no $name"
    }
    return [string trim $value]
}

# FLOW
proc run_openroad {script log} {
    if {[catch {exec openroad -no_init -no_splash -threads 2 -exit $script > $log 2>@1}]} {
        error "openroad failed on [file tail $script], see $log"
    }
}

proc main {} {
    foreach name {SIGNOFF_DIR FLOW_HOME} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set"
        }
    }
    set run [file normalize $::env(SIGNOFF_DIR)]
    set work [file join $run orfs]
    file mkdir $run
    cd $run
    file delete -force $work {*}[glob -nocomplain timing_*.txt final_drc.rpt]

    # Yosys's abc hangs where TERM is unset and TMPDIR is long
    set ::env(TMPDIR) /tmp

    # The flow's make runs its stages in order only as a make of its own. Under a parallel make
    # (CI runs the tests with -j) the inherited job server and flags start stages before the files
    # that they read exist.
    foreach name {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES} {
        unset -nocomplain ::env($name)
    }

    set make [list make -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $::flow_dir config.mk] WORK_HOME=$work NUM_CORES=2]
    if {[catch {exec {*}$make finish > flow.log 2>@1}]} {
        error "the flow failed, see [file join $run flow.log]"
    }
    set variables [exec {*}$make -s print-SLOW_LIB_FILES print-FAST_LIB_FILES \
        print-RESULTS_DIR print-LOG_DIR]
    set results [make_variable $variables RESULTS_DIR]
    foreach file {6_final.odb 6_final.spef} {
        if {![file isfile [file join $results $file]]} {
            error "the flow left no $file"
        }
    }

    # One corner loaded at a time, on the routed wires
    set corners {}
    foreach corner {slow fast} {
        set report [file join $run timing_$corner.txt]
        set script [open timing_$corner.tcl w]
        foreach lib [make_variable $variables [string toupper $corner]_LIB_FILES] {
            puts $script [list read_liberty $lib]
        }
        puts $script [list read_db [file join $results 6_final.odb]]
        puts $script [list read_sdc [file join $::flow_dir constraint.sdc]]
        puts $script "set_propagated_clock \[all_clocks\]"
        puts $script [list read_spef [file join $results 6_final.spef]]
        puts $script "check_setup -verbose"
        puts $script "report_checks -path_delay min_max -group_path_count 2 -format full_clock_expanded"
        puts $script [list set report $report]
        puts $script {set channel [open $report w]}
        puts $script {puts $channel "setup_slack_ns [sta::worst_slack -max]"}
        puts $script {puts $channel "hold_slack_ns [sta::worst_slack -min]"}
        puts $script {close $channel}
        close $script
        run_openroad timing_$corner.tcl timing_$corner.log
        timing_log_clean timing_$corner.log
        dict set corners $corner [corner_slacks $report]
    }

    set script [open final_drc.tcl w]
    puts $script [list read_db [file join $results 6_final.odb]]
    puts $script [list drt::check_drc -output_file [file join $run final_drc.rpt]]
    close $script
    run_openroad final_drc.tcl final_drc.log

    set routed [router_violations [file join [make_variable $variables LOG_DIR] 5_2_route.log]]
    set final [drc_markers [file join $run final_drc.rpt]]
    set worst [worst_slacks $corners]

    dict for {corner slacks} $corners {
        puts stderr [format "%s corner: setup slack %.3f ns, hold slack %.3f ns" $corner \
            [dict get $slacks setup_slack_ns] [dict get $slacks hold_slack_ns]]
    }
    puts stderr "detailed router: $routed violations, final layout: $final markers"
    puts [format "setup_slack_ns = %.3f" [dict get $worst setup_slack_ns]]
    puts [format "hold_slack_ns = %.3f" [dict get $worst hold_slack_ns]]
    puts "route_violations = [expr {max($routed, $final)}]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
