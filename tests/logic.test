package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root verify logic_bench.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc bench_log {name text} {
    measure::read_file [write_file $name $text] log
}

# a finished bench as vvp prints it
proc finished {figure value checks} {
    return "mismatch at 727 ns after sle rise (model frame 10100001): pass_on expected 1, seen 0\n$figure = $value\nchecks = $checks\nverify/bench.sv:446: \$finish called at 585757000 (1ps)\n"
}

proc both_logs {failures unknown_outputs} {
    dict create \
        kholdo_test_register_tb [finished failures $failures 295334] \
        kholdo_test_register_reset_tb [finished unknown_outputs $unknown_outputs 1408]
}

# KNOWN ANSWERS
test logic-1.1 {the failure count of a finished bench} -body {
    logic_bench::read_counts [bench_log logic_failures.log [finished failures 3 1200]] failures
} -result 3

test logic-1.2 {the unknown-output count of a finished reset bench} -body {
    logic_bench::read_counts [bench_log logic_unknown.log [finished unknown_outputs 5 40]] unknown_outputs
} -result 5

test logic-1.3 {both figures under their own names, failures first} -body {
    list [logic_bench::figures [both_logs 2 7]] [logic_bench::figures [both_logs 7 2]]
} -result [list "failures = 2\nunknown_outputs = 7" "failures = 7\nunknown_outputs = 2"]

test logic-1.4 {the figure of the other bench is not taken} -body {
    logic_bench::read_counts [finished unknown_outputs 4 40] failures
} -returnCodes error -result {no line "failures = N"}

# MISSING AND GARBLED LINES
test logic-2.1 {a missing figure line} -body {
    logic_bench::read_counts "mismatch at 5 ns\nchecks = 40\n" failures
} -returnCodes error -result {no line "failures = N"}

test logic-2.2 {a run cut off before its checks line} -body {
    logic_bench::read_counts "mismatch at 5 ns\nfailures = 1\n" failures
} -returnCodes error -match glob -result {the bench did not reach its end*}

test logic-2.3 {a run cut off inside its checks line} -body {
    logic_bench::read_counts "failures = 0\nchec" failures
} -returnCodes error -match glob -result {the bench did not reach its end*}

test logic-2.4 {an empty output} -body {
    logic_bench::read_counts "" unknown_outputs
} -returnCodes error -match glob -result {the bench did not reach its end*}

test logic-2.5 {counts that are not whole numbers} -body {
    lmap value {3x -1 2.5 {} 1e3 x} {
        catch {logic_bench::read_counts "failures = $value\nchecks = 40\n" failures} message
        set message
    }
} -result [list \
    {failures "3x" is not a whole number} {failures "-1" is not a whole number} \
    {failures "2.5" is not a whole number} {failures "" is not a whole number} \
    {failures "1e3" is not a whole number} {failures "x" is not a whole number}]

test logic-2.6 {a garbled checks count} -body {
    logic_bench::read_counts "failures = 0\nchecks = 4o\n" failures
} -returnCodes error -result {checks "4o" is not a whole number}

test logic-2.7 {two figure lines} -body {
    logic_bench::read_counts "failures = 0\nfailures = 2\nchecks = 40\n" failures
} -returnCodes error -result {more than one line "failures = N"}

test logic-2.8 {a bench that made no checks} -body {
    logic_bench::read_counts "failures = 0\nchecks = 0\n" failures
} -returnCodes error -result {the bench made no checks}

test logic-2.9 {the checks line before the figure} -body {
    logic_bench::read_counts "checks = 40\nfailures = 0\n" failures
} -returnCodes error -result {the line "checks = N" comes before "failures = N"}

test logic-2.10 {a time-out voids the counts} -body {
    logic_bench::read_counts "time-out: the bench did not reach its end in 20000000 ns\nfailures = 0\nchecks = 40\n" failures
} -returnCodes error -match glob -result {the bench timed out*}

test logic-2.11 {a missing log} -body {
    measure::read_file [file join [temporaryDirectory] logic_no_such.log] log
} -returnCodes error -match glob -result {measure: no log *logic_no_such.log}

test logic-2.12 {a missing bench output voids both figures} -body {
    logic_bench::figures [dict remove [both_logs 0 0] kholdo_test_register_reset_tb]
} -returnCodes error -result {no output of kholdo_test_register_reset_tb}

test logic-2.13 {a bad count in one bench voids both figures} -body {
    set logs [both_logs 0 0]
    dict set logs kholdo_test_register_reset_tb "unknown_outputs = ?\nchecks = 40\n"
    logic_bench::figures $logs
} -returnCodes error -result {kholdo_test_register_reset_tb: unknown_outputs "?" is not a whole number}

# COMPILE AND RUN
test logic-3.1 {a clean source compiles and runs} -body {
    set source [write_file logic_clean.sv "module logic_clean;\n  initial begin\n    \$display(\"failures = 0\");\n    \$display(\"checks = 1\");\n    \$finish;\n  end\nendmodule\n"]
    set image [file join [temporaryDirectory] logic_clean.vvp]
    logic_bench::compile logic_clean [list $source] $image
    logic_bench::read_counts [logic_bench::run $image $image.log] failures
} -cleanup {
    file delete -force $image $image.log $image.compile.log
} -result 0

test logic-3.2 {a syntax error fails the compile} -body {
    set source [write_file logic_syntax.sv "module logic_syntax;\n  initial begin\n    \$display(\"failures = 0\")\n  end\nendmodule\n"]
    set image [file join [temporaryDirectory] logic_syntax.vvp]
    logic_bench::compile logic_syntax [list $source] $image
} -cleanup {
    file delete -force $image $image.compile.log
} -returnCodes error -match glob -result {iverilog failed on logic_syntax*}

test logic-3.3 {a warning alone fails the compile} -body {
    set source [write_file logic_warning.sv "module logic_warning;\n  assign implicit = 1'b1;\nendmodule\n"]
    set image [file join [temporaryDirectory] logic_warning.vvp]
    logic_bench::compile logic_warning [list $source] $image
} -cleanup {
    file delete -force $image $image.compile.log
} -returnCodes error -match glob -result {iverilog reported problems in logic_warning*}

test logic-3.4 {a missing image fails the run} -body {
    set image [file join [temporaryDirectory] logic_no_such.vvp]
    logic_bench::run $image $image.log
} -cleanup {
    file delete -force $image.log
} -returnCodes error -match glob -result {vvp failed on *logic_no_such.vvp*}

test logic-3.5 {a bench stopped by its time-out gives no figure} -body {
    set source [write_file logic_stuck.sv "`timescale 1ns/1ps\nmodule logic_stuck;\n  initial begin\n    #100;\n    \$display(\"time-out: the bench did not reach its end in 100 ns\");\n    \$finish;\n  end\n  initial begin\n    #1000;\n    \$display(\"failures = 0\");\n    \$display(\"checks = 1\");\n  end\nendmodule\n"]
    set image [file join [temporaryDirectory] logic_stuck.vvp]
    logic_bench::compile logic_stuck [list $source] $image
    logic_bench::read_counts [logic_bench::run $image $image.log] failures
} -cleanup {
    file delete -force $image $image.log $image.compile.log
} -returnCodes error -match glob -result {the bench timed out*}

# WHOLE BENCH
test logic-4.1 {no figure without SIGNOFF_DIR} -body {
    set script [file join $root verify logic_bench.tcl]
    list [catch {exec env -u SIGNOFF_DIR tclsh $script 2>@1} output] $output
} -result {1 {logic bench: SIGNOFF_DIR is not set
child process exited abnormally}}

test logic-4.2 {the register passes both benches} -setup {
    set dir [file join [temporaryDirectory] logic_clean_run]
    file delete -force $dir
    file mkdir $dir
} -body {
    exec env SIGNOFF_DIR=$dir tclsh [file join $root verify logic_bench.tcl]
} -cleanup {
    file delete -force $dir
} -result "failures = 0\nunknown_outputs = 0"

test logic-4.3 {the flipped key bit fails the self-checking bench} -setup {
    set dir [file join [temporaryDirectory] logic_fault_run]
    file delete -force $dir
    file mkdir [file join $dir rtl]
    file copy [file join $root rtl kholdo_test_register.sv] [file join $dir rtl]
    exec patch -s -d $dir -p1 -i [file join $root tests faults key_bit_flipped.patch]
    set saved_register $logic_bench::register
    set logic_bench::register [file join $dir rtl kholdo_test_register.sv]
    set saved_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $dir
} -body {
    logic_bench::main
} -cleanup {
    set logic_bench::register $saved_register
    if {$saved_dir eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved_dir
    }
    file delete -force $dir
} -match regexp -output "^failures = \[1-9\]\[0-9\]*\nunknown_outputs = 0\n\$"

test logic-4.4 {the unreset mode code fails the reset test once sle loads a cleared frame} -setup {
    set dir [file join [temporaryDirectory] logic_fault_run]
    file delete -force $dir
    file mkdir [file join $dir rtl]
    file copy [file join $root rtl kholdo_test_register.sv] [file join $dir rtl]
    exec patch -s -d $dir -p1 -i [file join $root tests faults mode_code_not_reset.patch]
    set saved_register $logic_bench::register
    set logic_bench::register [file join $dir rtl kholdo_test_register.sv]
    set saved_dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : ""}]
    set env(SIGNOFF_DIR) $dir
} -body {
    logic_bench::main
} -cleanup {
    set logic_bench::register $saved_register
    if {$saved_dir eq ""} {
        unset -nocomplain env(SIGNOFF_DIR)
    } else {
        set env(SIGNOFF_DIR) $saved_dir
    }
    file delete -force $dir
} -match regexp -output "^failures = \[1-9\]\[0-9\]*\nunknown_outputs = \[1-9\]\[0-9\]*\n\$"

cleanupTests
