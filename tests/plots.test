package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root doc plots.tcl]
source $script

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc table {header rows} {
    set text "$header\n"
    foreach row $rows {
        append text [join [lmap value $row {format %.12e $value}] " "] \n
    }
    return $text
}

proc run_script {args} {
    set status [catch {exec [info nameofexecutable] $::script {*}$args 2>@1} output]
    regsub {\nchild process exited abnormally$} $output {} output
    list $status $output
}

# A RUN FOLDER
# Every table of the five plots, with signoff's .param line for an `at` value after the deck's own.

proc log_grid {from to points_per_decade} {
    set count [expr {round(log10($to / $from) * $points_per_decade)}]
    set grid {}
    for {set k 0} {$k <= $count} {incr k} {
        lappend grid [expr {$from * ($to / $from) ** (double($k) / $count)}]
    }
    return $grid
}

# Probe tables of the loop 1000 / ((1 + s/1 kHz)(1 + s/1 MHz)) through a probe loaded by Z = 1 ohm
# and Y = 1 mS.
proc loop_tables {folder} {
    set zy {1e-3 0.0}
    set voltage {}
    set current {}
    foreach f [log_grid 10 1e9 40] {
        set gain [measure::cdiv {1000.0 0.0} [measure::cmul [list 1.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / 1e6}]]]]
        set h [measure::cmul {-1.0 0.0} [measure::cmul $gain [measure::cadd {1.0 0.0} $zy]]]
        set denominator [measure::csub [measure::cadd {1.0 0.0} $zy] $h]
        lappend voltage [list $f {*}[measure::csub [measure::cdiv {1.0 0.0} $denominator] {1.0 0.0}]]
        lappend current [list $f {*}[measure::cdiv $zy $denominator]]
    }
    write [file join $folder loop_voltage.txt] [table "frequency v(tap) v(tap)" $voltage]
    write [file join $folder loop_current.txt] [table "frequency probe_current probe_current" $current]
}

proc step_waveform {start stop step zero} {
    set rows {}
    for {set k 0} {$k * $step <= $stop - $start + 1e-15} {incr k} {
        set time [expr {$start + $k * $step}]
        lappend rows [list $time [expr {$time < $zero ? 1.2 : 1.2 - 0.1 * exp(-($time - $zero) / 1e-6)}]]
    }
    table "time v(vout)" $rows
}

proc run_folder {name} {
    set spec [file join [makeDirectory $name] spec]
    write [file join $spec noise tt run.sp] "* noise\n.param iload=5m\n"
    write [file join $spec noise tt noise_spectrum.txt] \
        [table "frequency onoise_spectrum" [lmap f [log_grid 10 1e5 10] {list $f [expr {1e-7 * sqrt(1 + 1e3 / $f)}]}]]
    foreach load {0 0.0001 0.005} {
        write [file join $spec loop tt_iload_$load run.sp] "* loop\n.param iload=5m\n.param iload=$load\n"
        loop_tables [file join $spec loop tt_iload_$load]
    }
    foreach corner {tt slow_hot fast_cold} level {0.01 0.02 0.005} {
        write [file join $spec supply_rejection $corner run.sp] "* supply\n.param iload=5m supply_ac=1\n"
        write [file join $spec supply_rejection $corner supply_response.txt] \
            [table "frequency v(vout) v(vout)" [lmap f [log_grid 100 1e7 10] {list $f $level 0.0}]]
    }
    foreach corner {tt slow_hot} {
        write [file join $spec load_step $corner run.sp] "* load step\n.param iload=5m light_load=0.1m step_start=20u step_end=60u\n"
        write [file join $spec load_step $corner vout.txt] [step_waveform 0 100e-6 0.5e-6 20e-6]
    }
    foreach load {0.0001 0.005} {
        write [file join $spec enable tt_iload_$load run.sp] "* enable\n.param iload=5m enable_at=5u\n.param iload=$load\n"
        write [file join $spec enable tt_iload_$load vout.txt] [step_waveform 0 65e-6 0.5e-6 5e-6]
    }
    file dirname $spec
}

proc pictures {folder} {
    lmap path [lsort [glob -nocomplain -directory $folder *]] {
        set channel [open $path rb]
        set signature [read $channel 8]
        close $channel
        list [file tail $path] [expr {$signature eq "\x89PNG\r\n\x1a\n"}]
    }
}

set good [run_folder plots_run_good]

# RUN FOLDERS

test run-1 {the run of a corner and load, by the load of the deck that ran} -body {
    list [file tail [plots::run $good loop tt 1e-4]] [file tail [plots::run $good loop tt 0]] \
        [file tail [plots::run $good loop tt 5e-3]] [file tail [plots::run $good supply_rejection slow_hot 5e-3]]
} -result {tt_iload_0.0001 tt_iload_0 tt_iload_0.005 slow_hot}

test run-2 {every corner at one load, without the mismatch samples} -body {
    set folder [run_folder plots_run_samples]
    write [file join $folder spec supply_rejection tt_vdd_2.0_sample_1 run.sp] "* supply\n.param iload=5m\n"
    lmap path [plots::runs $folder supply_rejection 5e-3] {file tail $path}
} -result {fast_cold slow_hot tt}

test run-3 {a load that no run has, a missing bench and a missing deck fail} -body {
    set folder [run_folder plots_run_missing]
    file delete [file join $folder spec enable tt_iload_0.005 run.sp]
    list [catch {plots::run $good loop tt 2e-3} message] $message \
        [catch {plots::run $good quiescent tt 0} message] $message \
        [catch {plots::run $folder enable tt 5e-3} message] [string match "measure: no deck *run.sp" $message]
} -match glob -result {1 {plots: 0 loop runs at tt and 0.002 A in *, not one} 1 {plots: no quiescent runs in *} 1 1}

# PLOT DATA

# Three poles at 1 kHz under a gain of 100: -9.03 dB and -135 degrees at 1 kHz, and -254.3 degrees
# at 10 kHz, which the unwrapping must keep below -180.
test bode-1 {gain and unwrapped phase of three poles} -body {
    set gain {}
    foreach f {100.0 1e3 3e3 1e4} {
        set pole [list 1.0 [expr {$f / 1e3}]]
        lappend gain [list $f [measure::cdiv {100.0 0.0} [measure::cmul $pole [measure::cmul $pole $pole]]]]
    }
    lassign [measure::bode $gain] low corner - high
    list [near [lindex $corner 1] [expr {40 - 30 * log10(2)}] 1e-9] [near [lindex $corner 2] -135.0 1e-9] \
        [near [lindex $high 2] [expr {-3 * atan(10.0) * 180 / acos(-1)}] 1e-9] [near [lindex $low 1] 39.87 0.01]
} -result {1 1 1 1}

test rejection-1 {rejection is the loss from vin to vout in dB} -body {
    lmap row [plots::rejection {{1e3 0.01 0.0} {1e4 0.0 -0.1} {1e5 0.6 0.8}}] {
        format "%g %.6f" {*}$row
    }
} -result {{1000 40.000000} {10000 20.000000} {100000 -0.000000}}

test least_rejection-1 {the response that rejects least, in either order} -body {
    set strong {{1e4 0.01 0.0} {1e6 0.01 0.0}}
    set weak {{1e4 0.001 0.0} {1e6 0.3 0.0}}
    list [plots::least_rejection [dict create strong $strong weak $weak] 1e5] \
        [plots::least_rejection [dict create weak $weak strong $strong] 1e5] \
        [plots::least_rejection [dict create weak $weak strong $strong] 1e4]
} -result {weak weak strong}

test least_rejection-2 {a frequency outside the responses and no response fail} -body {
    list [catch {plots::least_rejection [dict create tt {{1e4 0.01 0.0} {1e5 0.01 0.0}}] 1e6}] \
        [catch {plots::least_rejection {} 1e5}]
} -result {1 1}

test microseconds-1 {a waveform from one time on, in microseconds from another} -body {
    lmap row [plots::microseconds {{0.0 1.0} {1e-6 2.0} {2e-6 3.0} {3e-6 4.0}} 2e-6 1e-6] {
        format "%.3f %g" {*}$row
    }
} -result {{-1.000 2} {0.000 3} {1.000 4}}

# THE SCRIPT

test script-1 {a complete run folder gives the five pictures} -body {
    set output [makeDirectory plots_pictures]
    list [run_script $good $output] [pictures $output]
} -result {{0 {}} {{enable_settling.png 1} {load_step.png 1} {loop_gain.png 1} {noise_density.png 1} {supply_rejection.png 1}}}

test script-2 {a missing probe table is refused and no picture is drawn} -body {
    set folder [run_folder plots_run_no_probe]
    file delete [file join $folder spec loop tt_iload_0.005 loop_current.txt]
    set output [makeDirectory plots_pictures_no_probe]
    list {*}[run_script $folder $output] [pictures $output]
} -match glob -result {1 {measure: no table *tt_iload_0.005/loop_current.txt} {}}

test script-3 {a garbled spectrum is refused} -body {
    set folder [run_folder plots_run_garbled]
    write [file join $folder spec noise tt noise_spectrum.txt] "frequency onoise_spectrum\n10 1e-7\n100 nan\n"
    set output [makeDirectory plots_pictures_garbled]
    list {*}[run_script $folder $output] [pictures $output]
} -match glob -result {1 {measure: *noise_spectrum.txt: not a number "nan"} {}}

test script-4 {no argument and a missing run folder are refused} -body {
    list [run_script] [run_script [file join [temporaryDirectory] plots_no_such_run]]
} -match glob -result {{1 {usage: tclsh doc/plots.tcl RUN_FOLDER ?OUTPUT_FOLDER?}} {1 {plots: no folder *plots_no_such_run}}}

cleanupTests
