package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The block benches run on ideal stand-ins of known behaviour (tests/cases/blocks), at tt with
# vin 3.0 V and dvdd 1.2 V. A stand-in can be broken by replacing one of its lines.
proc block_bench {bench {edits {}}} {
    set dir [file join [temporaryDirectory] $bench]
    file delete -force $dir
    file mkdir $dir
    set models [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice]
    set channel [open [file join $dir .spiceinit] w]
    puts $channel "set num_threads=1"
    foreach model {psp103.osdi r3_cmc.osdi} {
        puts $channel "osdi [file join $models osdi $model]"
    }
    close $channel

    set includes ""
    foreach path [glob [file join $::root tests cases blocks *.spice]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        foreach {cell old new} $edits {
            if {[file rootname [file tail $path]] ne $cell} continue
            if {[string first $old $text] < 0} {
                error "no line \"$old\" in $path"
            }
            set text [string map [list $old $new] $text]
        }
        set copy [file join $dir [file tail $path]]
        set channel [open $copy w]
        puts -nonewline $channel $text
        close $channel
        append includes ".include $copy\n"
    }

    set channel [open [file join $::root benches blocks $bench.sp] r]
    set lines [split [read $channel] \n]
    close $channel
    set deck "[lindex $lines 0]\n"
    foreach {library section} {cornerMOShv.lib mos_tt cornerRES.lib res_typ cornerCAP.lib cap_typ} {
        append deck ".lib [file join $models models $library] $section\n"
    }
    append deck ".temp 27\n.param vdd=3.0 dvdd=1.2\n$includes[join [lrange $lines 1 end] \n]"
    set channel [open [file join $dir run.sp] w]
    puts -nonewline $channel $deck
    close $channel

    set output [exec sh -c "cd '$dir' && ngspice -b run.sp" 2>@1]
    set figures {}
    foreach {-> name value} [regexp -all -inline -line {^([a-z_0-9]+)\s*=\s*(\S+)} $output] {
        dict set figures $name $value
    }
    if {![dict exists $figures failures]} {
        error "bench $bench printed no failure count"
    }
    file delete -force $dir
    return $figures
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

set shifter_out {Bout out vss v = v(vin,vss)*0.5*(1+tanh((v(delayed,vss)-0.5*v(dvdd,vss))*200))}

test level_shifter-1 {the stand-in's 50 ns delay and 300 nA are read, and its faults counted} -body {
    set f [block_bench level_shifter]
    list [dict get $f failures] [near [dict get $f tpd_rise_ns] 50 0.5] [near [dict get $f tpd_fall_ns] 50 0.5] \
        [near [dict get $f ivin_out_high_na] 300 1] [near [dict get $f ramp_fast_out_max_v] 1.5 0.01]
} -result {5 1 1 1 1}

test level_shifter-2 {an inverted output is read as a delay of microseconds} -body {
    set f [block_bench level_shifter [list kholdo_level_shifter (1+tanh (1-tanh]]
    list [expr {[dict get $f failures] > 5}] [expr {[dict get $f tpd_rise_ns] > 1000}]
} -result {1 1}

test level_shifter-3 {an output stuck low fails the high level} -body {
    set f [block_bench level_shifter [list kholdo_level_shifter $shifter_out {Bout out vss v = 0}]]
    list [dict get $f failures] [near [dict get $f out_high_v] 0 0.01]
} -result {4 1}

test mode_logic-1 {the stand-in's 150 nA from vin fails each of the 64 codes and nothing else} -body {
    set f [block_bench mode_logic]
    list [dict get $f failures] [near [dict get $f code_45_ivin_na] 150 1] [near [dict get $f v2_both_on_v] 0 0.01] \
        [near [dict get $f ramp_locked_fast_resolve_vin_v] 0 0.01]
} -result {64 1 1 1}

test mode_logic-2 {pass on that power down does not override is caught} -body {
    dict get [block_bench mode_logic [list kholdo_mode_logic \
        {Badmit s vss v = v(r)*v(p)*v(u)} {Badmit s vss v = v(e)*v(p)*v(u)}]] failures
} -result 68

test mode_logic-3 {off that never rises is caught in the codes and the vin ramps} -body {
    dict get [block_bench mode_logic [list kholdo_mode_logic \
        {Boff off vss v = v(vin,vss)*(1 - v(r))} {Boff off vss v = 0}]] failures
} -result 114

test mode_logic-4 {pass on admitted above the pass level is caught} -body {
    dict get [block_bench mode_logic [list kholdo_mode_logic \
        {Badmit s vss v = v(r)*v(p)*v(u)} {Badmit s vss v = v(r)*v(p)}]] failures
} -result 68

test mode_logic-5 {hold that ignores low_vin is caught in the codes and the ramps with en high} -body {
    set f [block_bench mode_logic [list kholdo_mode_logic \
        {Bhold h vss v = 1 - v(r)*(1 - v(l)*(1-v(s)))} {Bhold h vss v = 1 - v(r)}]]
    list [dict get $f failures] [expr {[dict get $f ramp_locked_fast_resolve_vin_v] > 1}] \
        [near [dict get $f ramp_fast_resolve_vin_v] 0 0.01]
} -result {72 1 1}

test mode_logic-6 {pass that opens 10 ns after hold closes is caught on the input edges} -body {
    set f [block_bench mode_logic [list kholdo_mode_logic \
        {Bpass pass vss v = v(vin,vss)*0.5*(1+tanh((v(s)-2*v(h)-0.5)*100))} \
        "Bpass pass_early vss v = v(vin,vss)*v(s)\nRpass pass_early pass 10k\nCpass pass vss 1p" \
        {Bholdo hold vss v = v(vin,vss)*0.5*(1+tanh((v(h)-2*v(s)-0.5)*100))} {Bholdo hold vss v = v(vin,vss)*v(h)}]]
    list [dict get $f failures] [near [dict get $f v2_both_on_v] 3.0 0.1]
} -result {65 1}

test mode_logic-7 {a cell with the old twelve ports gives no figure} -body {
    block_bench mode_logic [list kholdo_mode_logic \
        {low_vin under_pass vin vss off off_b hold hold_b pass} {vin vss off off_b pass}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] mode_logic]
} -returnCodes error -match glob -result {*child process exited abnormally}

test test_switches-1 {the stand-in's 1 kohm, 10 kohm gate, 210 kohm path and 10 fF are read} -body {
    set f [block_bench test_switches]
    list [dict get $f failures] [near [dict get $f v1_hold_v] 0.02 0.0005] [near [dict get $f tg_100_gate_kohm] 10 0.1] \
        [near [dict get $f tg_100_path_kohm] 210 1] [near [dict get $f v1_cap_high_ff] 10 0.1]
} -result {1 1 1 1 1}

test test_switches-2 {swapped v2 switches are caught} -body {
    dict get [block_bench test_switches [list kholdo_test_switches \
        "Bc2 c2 vss v = v(pass,vss) - 0.5*v(vin,vss)\nBc3 c3 vss v = 0.5*v(vin,vss) - v(off_b,vss)" \
        "Bc2 c2 vss v = 0.5*v(vin,vss) - v(off_b,vss)\nBc3 c3 vss v = v(pass,vss) - 0.5*v(vin,vss)"]] failures
} -result 4

set lockout_low {Blow low_vin vss v = v(vin,vss)*(1-v(running,vss)*0.5*(1+tanh((v(vin,vss)-1.72-0.08*v(lock_delayed,vss))*5000)))}
set lockout_under {Bunder under_pass vss v = v(vin,vss)*v(running,vss)*0.5*(1-tanh((v(vin,vss)-1.42-0.02*v(pass_delayed,vss))*5000))}

test lockout_sweep-1 {the stand-in's thresholds and pass levels are read} -body {
    set f [block_bench lockout_sweep]
    list [dict get $f failures] [near [dict get $f rising_v] 1.80 0.003] [near [dict get $f falling_v] 1.72 0.003] \
        [near [dict get $f hysteresis_v] 0.08 0.003] [near [dict get $f pass_rising_v] 1.44 0.003] \
        [near [dict get $f pass_falling_v] 1.42 0.003] [near [dict get $f pass_level_low_v] 1.42 0.003] \
        [near [dict get $f pass_level_high_v] 1.44 0.003]
} -result {0 1 1 1 1 1 1 1}

# The sweep turns from rising to falling at 630 us.
test lockout_sweep-2 {pass levels in the other order give the same low and high} -body {
    set f [block_bench lockout_sweep [list kholdo_uvlo {-1.42-0.02*v(pass_delayed,vss)} {-1.42-0.02*u(time-630e-6)}]]
    list [dict get $f failures] [near [dict get $f pass_rising_v] 1.42 0.003] [near [dict get $f pass_falling_v] 1.44 0.003] \
        [near [dict get $f pass_level_low_v] 1.42 0.003] [near [dict get $f pass_level_high_v] 1.44 0.003]
} -result {0 1 1 1 1}

test lockout_sweep-3 {swapped outputs read a lockout without hysteresis and a pass level of 1.8 V} -body {
    set f [block_bench lockout_sweep [list \
        kholdo_uvlo {Blow low_vin vss} {Blow under_pass vss} \
        kholdo_uvlo {Bunder under_pass vss} {Bunder low_vin vss} \
        kholdo_uvlo {lock_state vss v = v(low_vin,vss)} {lock_state vss v = v(under_pass,vss)} \
        kholdo_uvlo {pass_state vss v = v(under_pass,vss)} {pass_state vss v = v(low_vin,vss)}]]
    list [expr {[dict get $f hysteresis_v] < 0.05}] [expr {[dict get $f pass_level_high_v] > 1.5}]
} -result {1 1}

test lockout_sweep-4 {a hysteresis 50 mV too small is read as 30 mV} -body {
    set f [block_bench lockout_sweep [list kholdo_uvlo {-1.72-0.08*v(lock_delayed,vss)} {-1.77-0.03*v(lock_delayed,vss)}]]
    near [dict get $f hysteresis_v] 0.03 0.003
} -result 1

test lockout_sweep-5 {low_vin stuck high leaves both thresholds unmeasured} -body {
    set f [block_bench lockout_sweep [list kholdo_uvlo $lockout_low {Blow low_vin vss v = v(vin,vss)}]]
    list [dict get $f failures] [dict exists $f rising_v] [dict exists $f hysteresis_v]
} -result {2 0 0}

test lockout_sweep-6 {under_pass stuck low leaves both pass levels unmeasured} -body {
    set f [block_bench lockout_sweep [list kholdo_uvlo $lockout_under {Bunder under_pass vss v = 0}]]
    list [dict get $f failures] [dict exists $f pass_level_low_v] [dict exists $f pass_level_high_v]
} -result {2 0 0}

test lockout_sweep-7 {a lockout that chatters around its threshold is counted} -body {
    set f [block_bench lockout_sweep [list kholdo_uvlo {-1.72-0.08*v(lock_delayed,vss)} {-1.76-0.01*sin(2*3.14159*100e3*time)}]]
    list [expr {[dict get $f extra_edges] > 0}] [expr {[dict get $f failures] > 0}]
} -result {1 1}

# On the fall under_pass is watched down to 1.3 V, so a return to "above" at 1.32 V is an extra
# edge and one at 1.2 V is not.
test lockout_sweep-8 {under_pass leaving "under" on the fall counts above 1.3 V only} -body {
    set late [block_bench lockout_sweep [list kholdo_uvlo {v(vin,vss)*v(running,vss)*0.5*(1-tanh} \
        {v(vin,vss)*v(running,vss)*0.5*(1+tanh((v(vin,vss)-1.2)*5000))*0.5*(1-tanh}]]
    set early [block_bench lockout_sweep [list kholdo_uvlo {v(vin,vss)*v(running,vss)*0.5*(1-tanh} \
        {v(vin,vss)*v(running,vss)*0.5*(1+tanh((v(vin,vss)-1.32)*5000))*0.5*(1-tanh}]]
    list [dict get $late extra_edges] [dict get $late failures] [dict get $early extra_edges] [dict get $early failures]
} -result {0 0 1 1}

test lockout_sweep-9 {a cell with one port fewer gives no figure} -body {
    block_bench lockout_sweep [list kholdo_uvlo {vin vss vref off_b nbias low_vin under_pass} {vin vss vref nbias low_vin under_pass}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] lockout_sweep]
} -returnCodes error -match glob -result {*Too many parameters for subcircuit type "kholdo_uvlo"*}

test lockout-1 {the stand-in's held levels and 1.5 uA are read} -body {
    set f [block_bench lockout]
    list [dict get $f failures] [near [dict get $f iq_ua] 1.5 0.01] [near [dict get $f under_pass_slow_1v3] 1.3 0.01] \
        [near [dict get $f under_pass_off_1v3] 0 0.01] [near [dict get $f low_vin_off_3v6] 3.6 0.01] \
        [near [dict get $f low_vin_slow_2v0] 0 0.01]
} -result {0 1 1 1 1 1}

test lockout-2 {under_pass that reads "under" without tail current fails at 1.3 V and on the ramps} -body {
    dict get [block_bench lockout [list kholdo_uvlo {v(vin,vss)*v(running,vss)*0.5*(1-tanh} {v(vin,vss)*0.5*(1-tanh}]] failures
} -result 4

test lockout-3 {under_pass stuck low fails the three paths to 1.3 V} -body {
    dict get [block_bench lockout [list kholdo_uvlo $lockout_under {Bunder under_pass vss v = 0}]] failures
} -result 3

test lockout-4 {low_vin stuck high fails both levels above the threshold} -body {
    dict get [block_bench lockout [list kholdo_uvlo $lockout_low {Blow low_vin vss v = v(vin,vss)}]] failures
} -result 2

test lockout-5 {low_vin stuck low fails every level below the threshold and every ramp} -body {
    dict get [block_bench lockout [list kholdo_uvlo $lockout_low {Blow low_vin vss v = 0}]] failures
} -result 21

test lockout-6 {low_vin that needs tail current to read vin low fails with the bias off at 2.0 and 3.6 V} -body {
    dict get [block_bench lockout [list kholdo_uvlo {(1-v(running,vss)*0.5*} {(1-0.5*}]] failures
} -result 4

test lockout-7 {a cell with one port fewer gives no figure} -body {
    block_bench lockout [list kholdo_uvlo {vin vss vref off_b nbias low_vin under_pass} {vin vss vref nbias low_vin under_pass}]
} -cleanup {
    file delete -force [file join [temporaryDirectory] lockout]
} -returnCodes error -match glob -result {*Too many parameters for subcircuit type "kholdo_uvlo"*}

cleanupTests
