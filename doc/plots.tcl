package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval plots {
    variable here [file dirname [file normalize [info script]]]
    variable size 640,400
    variable bode_size 640,480
    variable load_step_corners {tt slow_hot}
}

# RUN FOLDERS
# signoff names a run folder after its corner and its `at` values (tt, tt_iload_0.005), and a deck
# without `at` runs at the load of its own .param line, so the load is read from the deck that ran.

proc plots::runs {root bench iload} {
    set folder [file join $root spec $bench]
    if {![file isdirectory $folder]} {
        error "plots: no $bench runs in $root"
    }
    set found {}
    foreach path [lsort [glob -nocomplain -type d -directory $folder *]] {
        if {[string match *_sample_* [file tail $path]]} continue
        set load [measure::deck_param [file join $path run.sp] iload]
        if {abs($load - $iload) <= 1e-6 * abs($iload) + 1e-12} {
            lappend found $path
        }
    }
    return $found
}

proc plots::run {root bench corner iload} {
    set found {}
    foreach path [runs $root $bench $iload] {
        set name [file tail $path]
        if {$name eq $corner || [string match ${corner}_* $name]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "plots: [llength $found] $bench runs at $corner and [format %g $iload] A in $root, not one"
    }
    lindex $found 0
}

# PLOT DATA

# Rows of {frequency gain_db phase_deg}, the phase unwrapped from the first frequency.
# Rejection in dB of a {frequency re im} response of vout to 1 V on vin.
proc plots::rejection {response} {
    lmap row $response {
        lassign $row frequency re im
        list $frequency [expr {-20 * log10(hypot($re, $im))}]
    }
}

# The name of the response, in a dict of name and response, that rejects least at one frequency.
proc plots::least_rejection {responses frequency} {
    set worst {}
    dict for {name response} $responses {
        set level [measure::db_at $response $frequency]
        if {$worst eq {} || $level > $highest} {
            set worst $name
            set highest $level
        }
    }
    if {$worst eq {}} {
        error "plots: no response to compare"
    }
    return $worst
}

# A waveform from one time on, in microseconds from another.
proc plots::microseconds {waveform zero from} {
    lmap point [measure::window $waveform $from [lindex $waveform end 0]] {
        lassign $point time value
        list [expr {1e6 * ($time - $zero)}] $value
    }
}

# GNUPLOT SCRIPTS

proc plots::datablock {name rows} {
    set text "\$$name << EOD\n"
    foreach row $rows {
        append text [join $row " "] \n
    }
    append text "EOD\n"
}

proc plots::noise {root} {
    set run [run $root noise tt 5e-3]
    set spectrum [measure::read_table [file join $run noise_spectrum.txt] 2]
    append script [datablock spectrum $spectrum] {
set title "Output noise density at 5 mA, tt"
set logscale xy
set format x "10^{%L}"
set format y "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "noise density (V/sqrt(Hz))"
set grid
plot $spectrum using 1:2 with lines linewidth 2 notitle
}
}

proc plots::loop {root} {
    set script ""
    set gains {}
    set phases {}
    foreach load {0 1e-4 5e-3} label {"0 mA" "0.1 mA" "5 mA"} index {0 1 2} {
        set run [run $root loop tt $load]
        set gain [measure::loop_gain [measure::read_table [file join $run loop_voltage.txt] 3] \
            [measure::read_table [file join $run loop_current.txt] 3]]
        append script [datablock load$index [measure::bode $gain]]
        lappend gains [format {$load%d using 1:2 with lines linewidth 2 title "%s" noenhanced} $index $label]
        lappend phases [format {$load%d using 1:3 with lines linewidth 2 title "%s" noenhanced} $index $label]
    }
    append script {
set multiplot layout 2,1 title "Loop gain at tt"
set logscale x
set format x "10^{%L}"
set grid
set ylabel "gain (dB)"
} "plot [join $gains {, }]\n" {
set xlabel "frequency (Hz)"
set ylabel "phase (deg)"
set yrange [-360:0]
set ytics 90
} "plot [join $phases {, }]\n" {
unset multiplot
}
}

proc plots::supply_rejection {root} {
    set responses {}
    foreach run [runs $root supply_rejection 5e-3] {
        dict set responses [file tail $run] [measure::read_table [file join $run supply_response.txt] 3]
    }
    set typical [file tail [run $root supply_rejection tt 5e-3]]
    set worst [least_rejection $responses 100e3]
    set names [list $typical]
    if {$worst ne $typical} {
        lappend names $worst
    }
    set script ""
    set curves {}
    set index 0
    foreach name $names {
        incr index
        append script [datablock rejection$index [rejection [dict get $responses $name]]]
        set label $name
        if {$name eq $worst && [dict size $responses] > 1} {
            append label " (worst at 100 kHz)"
        }
        lappend curves [format {$rejection%d using 1:2 with lines linewidth 2 title "%s" noenhanced} $index $label]
    }
    append script {
set title "Supply rejection at 5 mA"
set logscale x
set format x "10^{%L}"
set xlabel "frequency (Hz)"
set ylabel "rejection (dB)"
set grid
set key top right
} "plot [join $curves {, }]\n"
}

# Data blocks and plot clauses of vout against the time after a deck's event (its .param named
# param), for runs given as {corner load label}, each starting lead seconds before the event.
proc plots::time_curves {root bench param lead runs} {
    set script ""
    set curves {}
    set index 0
    foreach spec $runs {
        lassign $spec corner load label
        set run [run $root $bench $corner $load]
        set start [measure::deck_param [file join $run run.sp] $param]
        set vout [measure::read_table [file join $run vout.txt] 2]
        append script [datablock vout$index [microseconds $vout $start [expr {$start - $lead}]]]
        lappend curves [format {$vout%d using 1:2 with lines linewidth 2 title "%s" noenhanced} $index $label]
        incr index
    }
    list $script $curves
}

proc plots::load_step {root} {
    variable load_step_corners
    lassign [time_curves $root load_step step_start 5e-6 \
                 [lmap corner $load_step_corners {list $corner 5e-3 $corner}]] script curves
    append script {
set title "Load step from 0.1 to 5 mA and back"
set xlabel "time after the step (us)"
set ylabel "vout (V)"
set grid
set key bottom right
} "plot [join $curves {, }]\n"
}

proc plots::enable {root} {
    lassign [time_curves $root enable enable_at 2e-6 {{tt 1e-4 "0.1 mA"} {tt 5e-3 "5 mA"}}] script curves
    append script {
set title "Output after enable at tt"
set xlabel "time after en rises (us)"
set ylabel "vout (V)"
set grid
set key bottom right
} "plot [join $curves {, }]\n"
}

# gnuplot writes to a side file that is renamed once the plot is complete, so a failed plot
# leaves no half-written picture. Anything on its standard error counts as a failure.
proc plots::draw {path size script} {
    set partial $path.partial
    file delete $partial
    set header "set terminal pngcairo size $size enhanced font \"sans,10\"\nset output \"$partial\"\n"
    if {[catch {exec gnuplot << "$header$script\nunset output\n"} message]} {
        file delete $partial
        error "plots: gnuplot failed for [file tail $path]: $message"
    }
    if {![file exists $partial] || [file size $partial] == 0} {
        error "plots: gnuplot wrote no [file tail $path]"
    }
    file rename -force $partial $path
}

proc plots::main {arguments} {
    variable here
    variable size
    variable bode_size
    if {[llength $arguments] ni {1 2}} {
        error "usage: tclsh doc/plots.tcl RUN_FOLDER ?OUTPUT_FOLDER?"
    }
    lassign $arguments root output
    if {$output eq ""} {
        set output $here
    }
    foreach folder [list $root $output] {
        if {![file isdirectory $folder]} {
            error "plots: no folder $folder"
        }
    }

    # Every table is read before the first picture is drawn, so a refused run changes no picture.
    set plots [list \
        noise_density.png $size [noise $root] \
        loop_gain.png $bode_size [loop $root] \
        supply_rejection.png $size [supply_rejection $root] \
        load_step.png $size [load_step $root] \
        enable_settling.png $size [enable $root]]
    foreach {name picture_size script} $plots {
        draw [file join $output $name] $picture_size $script
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {plots::main $::argv} message]} {
        puts stderr $message
        exit 1
    }
}
