package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow flow.tcl]

proc slacks_of {text} {
    return [corner_slacks [makeFile $text flow_corner.txt]]
}

# Runs the script itself with the environment changed: exit code, standard output, last error line
proc run_flow_script {changes} {
    set saved {}
    foreach {name value} $changes {
        if {[info exists ::env($name)]} {
            dict set saved $name $::env($name)
        }
        if {$value eq ""} {
            unset -nocomplain ::env($name)
        } else {
            set ::env($name) $value
        }
    }
    set errors [file join [temporaryDirectory] flow_script_errors.txt]
    set code [catch {exec tclsh [file join $::root flow flow.tcl] 2> $errors} output]
    foreach {name value} $changes {
        if {[dict exists $saved $name]} {
            set ::env($name) [dict get $saved $name]
        } else {
            unset -nocomplain ::env($name)
        }
    }
    set channel [open $errors r]
    set last [lindex [split [string trim [read $channel]] \n] end]
    close $channel
    file delete $errors
    return [list $code $output $last]
}

# CORNER REPORTS
test flow-corner-1 {both slacks read with their signs} -body {
    slacks_of "setup_slack_ns 19.522279\nhold_slack_ns -0.0832\n"
} -result {setup_slack_ns 19.522279 hold_slack_ns -0.0832}

test flow-corner-2 {negative setup slack, lines in either order} -body {
    slacks_of "hold_slack_ns 0.327\nsetup_slack_ns -2.5\n"
} -result {hold_slack_ns 0.327 setup_slack_ns -2.5}

test flow-corner-3 {missing report fails} -body {
    corner_slacks [file join [temporaryDirectory] flow_no_such_report.txt]
} -returnCodes error -match glob -result {measure: no corner report *}

test flow-corner-4 {garbled number fails} -body {
    slacks_of "setup_slack_ns 1.2.3\nhold_slack_ns 0.1\n"
} -returnCodes error -match glob -result {setup_slack_ns in * is not a slack: '1.2.3'}

test flow-corner-5 {unconstrained design reads as infinite slack and fails} -body {
    slacks_of "setup_slack_ns 1e+30\nhold_slack_ns 1e+30\n"
} -returnCodes error -match glob -result {* is not a slack: '1e+30'}

test flow-corner-6 {not a number fails} -body {
    slacks_of "setup_slack_ns 5.0\nhold_slack_ns nan\n"
} -returnCodes error -match glob -result {hold_slack_ns in * is not a slack: 'nan'}

test flow-corner-7 {missing hold line fails} -body {
    slacks_of "setup_slack_ns 5.0\n"
} -returnCodes error -match glob -result {no hold_slack_ns in *}

test flow-corner-8 {unknown line fails} -body {
    slacks_of "setup_slack_ns 5.0\nhold_slack_ns 0.2\nworst slack max 5.0\n"
} -returnCodes error -match glob -result {unparsed line in *}

test flow-corner-9 {a slack given twice fails} -body {
    slacks_of "setup_slack_ns 5.0\nhold_slack_ns 0.2\nsetup_slack_ns 4.0\n"
} -returnCodes error -match glob -result {setup_slack_ns twice in *}

# WORST OVER CORNERS
test flow-worst-1 {setup worst at slow, hold worst at fast} -body {
    worst_slacks {slow {setup_slack_ns 19.5 hold_slack_ns 0.33} fast {setup_slack_ns 48.1 hold_slack_ns 0.1}}
} -result {setup_slack_ns 19.5 hold_slack_ns 0.1}

test flow-worst-2 {the same corners in the other order} -body {
    worst_slacks {fast {setup_slack_ns 48.1 hold_slack_ns 0.1} slow {setup_slack_ns 19.5 hold_slack_ns 0.33}}
} -result {setup_slack_ns 19.5 hold_slack_ns 0.1}

test flow-worst-3 {a negative slack wins over a positive one} -body {
    worst_slacks {slow {setup_slack_ns -1.5 hold_slack_ns 0.2} fast {setup_slack_ns 2.0 hold_slack_ns -0.05}}
} -result {setup_slack_ns -1.5 hold_slack_ns -0.05}

test flow-worst-4 {no corner fails} -body {
    worst_slacks {}
} -returnCodes error -result {no corner was timed}

# ROUTER LOG
test flow-router-1 {the last count stands, not the least} -body {
    router_violations [makeFile "Start\n\[INFO DRT-0199\]   Number of violations = 0.\nrepair\n\[INFO DRT-0199\]   Number of violations = 7.\n" flow_route.log]
} -result 7

test flow-router-2 {a clean last iteration after a dirty one} -body {
    router_violations [makeFile "\[INFO DRT-0199\]   Number of violations = 12.\n\[INFO DRT-0199\]   Number of violations = 0.\n" flow_route.log]
} -result 0

test flow-router-3 {a log without a count fails} -body {
    router_violations [makeFile "\[INFO DRT-0195\] Start 0th optimization iteration.\n" flow_route.log]
} -returnCodes error -match glob -result {no violation count in *}

test flow-router-4 {a garbled count fails} -body {
    router_violations [makeFile "\[INFO DRT-0199\]   Number of violations = 1x2.\n" flow_route.log]
} -returnCodes error -match glob -result {violation count in * is not a count: '1x2'}

test flow-router-5 {a missing log fails} -body {
    router_violations [file join [temporaryDirectory] flow_no_such_route.log]
} -returnCodes error -match glob -result {measure: no detailed-route log *}

# DRC REPORT
set two_markers "violation type: Short\n\tsrcs: net:net3 inst:atest_on\n\tbbox = (56.1740, 61.2950) - (56.1760, 61.5850) on Layer Metal1\nviolation type: Min Area\n\tsrcs: net:_01_\n\tbbox = (40.0000, 20.0000) - (40.1000, 20.2000) on Layer Metal2\n"

test flow-drc-1 {two markers} -body {
    drc_markers [makeFile $two_markers flow_drc.rpt]
} -result 2

test flow-drc-2 {an empty report is a clean layout} -body {
    drc_markers [makeFile "" flow_drc.rpt]
} -result 0

test flow-drc-3 {a missing report fails} -body {
    drc_markers [file join [temporaryDirectory] flow_no_such_drc.rpt]
} -returnCodes error -match glob -result {measure: no DRC report *}

test flow-drc-4 {an unknown line fails} -body {
    drc_markers [makeFile "${two_markers}total 2\n" flow_drc.rpt]
} -returnCodes error -match glob -result {unparsed line in *}

test flow-drc-5 {a marker without its box fails} -body {
    drc_markers [makeFile "violation type: Short\n\tsrcs: net:a net:b\n" flow_drc.rpt]
} -returnCodes error -match glob -result {1 markers with 0 boxes in *}

# TIMING LOG
test flow-log-1 {a clean log passes} -body {
    timing_log_clean [makeFile "Startpoint: rst_n (input port clocked by sclk)\n          19.53   slack (MET)\n" flow_timing.log]
} -result {}

test flow-log-2 {a name that matches nothing fails} -body {
    timing_log_clean [makeFile "\[WARNING STA-0366\] port 'sdox' not found.\n          19.53   slack (MET)\n" flow_timing.log]
} -returnCodes error -result {flow_timing.log: [WARNING STA-0366] port 'sdox' not found.}

test flow-log-3 {an unconstrained endpoint fails} -body {
    timing_log_clean [makeFile "Warning: There are 2 unconstrained endpoints.\n" flow_timing.log]
} -returnCodes error -result {flow_timing.log: Warning: There are 2 unconstrained endpoints.}

test flow-log-4 {a missing log fails} -body {
    timing_log_clean [file join [temporaryDirectory] flow_no_such_timing.log]
} -returnCodes error -match glob -result {measure: no timing log *}

# FLOW VARIABLES
test flow-variable-1 {a value and a missing name} -body {
    set text "SLOW_LIB_FILES: /lib/slow.lib\nRESULTS_DIR: /run/results\n"
    list [make_variable $text RESULTS_DIR] [catch {make_variable $text LOG_DIR} message] $message
} -result {/run/results 1 {the flow gives no LOG_DIR}}

# WHOLE SCRIPT
test flow-script-1 {no run folder: exit 1 and no figure} -body {
    run_flow_script {SIGNOFF_DIR {}}
} -result {1 {child process exited abnormally} {flow: SIGNOFF_DIR is not set}}

test flow-script-2 {a failing flow: exit 1 and no figure} -setup {
    set fake [file join [temporaryDirectory] flow_fake_home]
    file mkdir $fake
    makeFile "finish:\n\t@echo routing\n\t@exit 3\n" [file join $fake Makefile]
} -body {
    run_flow_script [list SIGNOFF_DIR [file join [temporaryDirectory] flow_run] FLOW_HOME $fake]
} -cleanup {
    file delete -force $fake [file join [temporaryDirectory] flow_run]
} -match glob -result {1 {child process exited abnormally} {flow: the flow failed, see *flow.log}}

test flow-script-3 {a flow that leaves no layout: exit 1 and no figure} -setup {
    set fake [file join [temporaryDirectory] flow_fake_home]
    file mkdir $fake
    makeFile "finish:\n\t@echo done\nprint-%:\n\t@echo '\$*: \$(WORK_HOME)/results'\n" [file join $fake Makefile]
} -body {
    run_flow_script [list SIGNOFF_DIR [file join [temporaryDirectory] flow_run] FLOW_HOME $fake]
} -cleanup {
    file delete -force $fake [file join [temporaryDirectory] flow_run]
} -result {1 {child process exited abnormally} {flow: the flow left no 6_final.odb}}

cleanupTests
