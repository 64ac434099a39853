package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval logic_bench {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable register rtl/kholdo_test_register.sv

    # bench top, its source and the figure that it prints
    variable benches {
        kholdo_test_register_tb       verify/kholdo_test_register_tb.sv       failures
        kholdo_test_register_reset_tb verify/kholdo_test_register_reset_tb.sv unknown_outputs
    }
}

# COMPILE AND RUN
# iverilog returns 0 after some "sorry" messages, so any output at all fails the compile.
proc logic_bench::compile {top sources image} {
    set log $image.compile.log
    file delete -force $image
    if {[catch {exec iverilog -g2012 -Wall -s $top -o $image {*}$sources >& $log} message]} {
        error "iverilog failed on $top: $message\n[measure::read_file $log log]"
    }
    if {[file size $log] > 0} {
        error "iverilog reported problems in $top:\n[measure::read_file $log log]"
    }
    if {![file isfile $image]} {
        error "iverilog wrote no image for $top"
    }
}

proc logic_bench::run {image log} {
    if {[catch {exec vvp -n $image >& $log} message]} {
        error "vvp failed on $image: $message"
    }
    return [measure::read_file $log log]
}

# OUTPUT OF A BENCH
# A bench ends with its figure line and then its checks line. A time-out line,
# a second count, a missing or partial line or a count that is not a whole
# number voids the run.
proc logic_bench::count {text name} {
    set values [regexp -all -inline -line "^$name = (.*)\$" $text]
    if {[llength $values] == 0} {
        error "no line \"$name = N\""
    }
    if {[llength $values] > 2} {
        error "more than one line \"$name = N\""
    }
    set value [string trimright [lindex $values 1]]
    if {![regexp {^[0-9]+$} $value]} {
        error "$name \"$value\" is not a whole number"
    }
    return [scan $value %d]
}

proc logic_bench::read_counts {text figure} {
    if {[regexp -line {^time-out.*$} $text line]} {
        error "the bench timed out: $line"
    }
    if {![regexp -line {^checks = } $text]} {
        error "the bench did not reach its end: no line \"checks = N\""
    }
    set value [count $text $figure]
    set checks [count $text checks]
    if {$checks == 0} {
        error "the bench made no checks"
    }
    set figure_at [string first "\n$figure = " "\n$text"]
    set checks_at [string first "\nchecks = " "\n$text"]
    if {$checks_at < $figure_at} {
        error "the line \"checks = N\" comes before \"$figure = N\""
    }
    return $value
}

# FIGURES
proc logic_bench::figures {logs} {
    variable benches
    set lines {}
    foreach {top source figure} $benches {
        if {![dict exists $logs $top]} {
            error "no output of $top"
        }
        if {[catch {read_counts [dict get $logs $top] $figure} message]} {
            error "$top: $message"
        }
        lappend lines "$figure = $message"
    }
    return [join $lines \n]
}

proc logic_bench::main {} {
    variable root
    variable register
    variable benches
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    if {![file isdirectory $dir]} {
        error "SIGNOFF_DIR $dir is not a folder"
    }

    set logs {}
    foreach {top source figure} $benches {
        set image [file join $dir $top.vvp]
        compile $top [list [file join $root $source] [file join $root $register]] $image
        dict set logs $top [run $image [file join $dir $top.log]]
    }
    puts [figures $logs]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch logic_bench::main message]} {
        puts stderr "logic bench: $message"
        exit 1
    }
}
