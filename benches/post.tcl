# Post-processing of one bench run: reads the tables in SIGNOFF_DIR and prints its figures

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc table {name columns} {
    measure::read_table [file join $::env(SIGNOFF_DIR) $name] $columns
}

proc param {name} {
    measure::deck_param [file join $::env(SIGNOFF_DIR) run.sp] $name
}

proc waveform {name} {
    table $name 2
}

# CHECKS OF A RUN

proc refuse_transient_op {} {
    measure::refuse_transient_op [measure::read_file [file join $::env(SIGNOFF_DIR) run.log] "simulator log"]
}

# A regulator that is off, or an operating point left away from regulation, reads little noise,
# high rejection and little current, so those figures are only taken with vout at its target.
proc require_regulating {vout} {
    set target [param target]
    if {abs($vout - $target) > 0.02 * $target} {
        error "vout is $vout V, not within 2% of $target V"
    }
}

proc operating_vout {} {
    set vout [measure::printed_value [file join $::env(SIGNOFF_DIR) operating_point.txt] v(vout)]
    require_regulating $vout
    figure vout_v $vout
}

# BENCHES

# The output peaking comes first, since it must be printed even when the loop gain has no margin.
proc bench_loop {} {
    figure output_peaking [measure::peaking [table output_impedance.txt 3] [param load_capacitance] 1e3 1e9]
    set gain [measure::loop_gain [table loop_voltage.txt 3] [table loop_current.txt 3]]
    set margins [measure::margins $gain]
    figure phase_margin_deg [dict get $margins phase_margin_deg]
    figure ugf_khz [expr {[dict get $margins ugf_hz] / 1e3}]
    figure unity_crossings [llength [dict get $margins crossings]]
    figure loop_gain_10hz_db [measure::gain_db_at $gain 10.0]
}

proc bench_noise {} {
    operating_vout
    set spectrum [waveform noise_spectrum.txt]
    figure vout_uvrms [expr {1e6 * [measure::integrated_noise $spectrum 10 100e3]}]
}

proc bench_supply_rejection {} {
    operating_vout
    set response [table supply_response.txt 3]
    figure psrr_1k_db [expr {-[measure::db_at $response 1e3]}]
    figure psrr_100k_db [expr {-[measure::db_at $response 100e3]}]
}

proc bench_load_step {} {
    set vout [waveform vout.txt]
    figure undershoot_mv [expr {1e3 * [measure::drop $vout [param step_start] [param step_end]]}]
}

proc bench_line_step {} {
    set vout [waveform vout.txt]
    set from [param measure_from]
    set to [lindex $vout end 0]
    figure vout_min_v [measure::minimum $vout $from $to]
    figure vout_max_v [measure::maximum $vout $from $to]
}

# The blocks' currents come from meters on their supply pins and must add up to the input
# current, otherwise a block went unmetered and no figure is printed.
proc bench_quiescent {} {
    set current [waveform vin_current.txt]
    set vout [waveform vout.txt]
    set from [param average_from]
    set to [lindex $current end 0]
    require_regulating [measure::minimum $vout $from $to]
    require_regulating [measure::maximum $vout $from $to]
    set total [expr {1e6 * [measure::average $current $from $to]}]
    set meters {}
    foreach meter {pass sense core bias lockout limit rest} {
        dict set meters $meter [expr {1e6 * [measure::average [waveform meter_$meter.txt] $from $to]}]
    }
    set blocks [measure::block_currents $meters $total [expr {1e6 * [param sum_tolerance]}]]
    figure vout_v [measure::average $vout $from $to]
    figure iq_ua $total
    dict for {block value} $blocks {
        figure ${block}_ua $value
    }
}

proc bench_accuracy {} {
    set vout [waveform vout.txt]
    set to [lindex $vout end 0]
    set final [measure::average $vout [expr {$to - [param flat_window]}] $to]
    figure vout_error_pct [expr {100.0 * abs($final - [param target]) / [param target]}]
}

# Settling within 1% of the final value, from en rising or from the end of the input ramp.
proc settle_figure {vout start {name settle_us}} {
    set time [measure::settling $vout $start [param target] 0.02 0.01 [param flat_window]]
    figure $name [expr {1e6 * $time}]
}

proc bench_enable {} {
    settle_figure [waveform vout.txt] [param enable_at]
}

proc bench_power_up {} {
    set vout [waveform vout.txt]
    figure vout_max_v [measure::maximum $vout 0 [lindex $vout end 0]]
    settle_figure $vout [expr {[param ramp_start] + [param ramp]}]
}

# The whole record counts for the peak, and the settling runs from the end of the return edge.
proc bench_brown_out {} {
    set vout [waveform vout.txt]
    figure vout_max_v [measure::maximum $vout 0 [lindex $vout end 0]]
    settle_figure $vout [expr {[param dip_at] + 2 * [param edge] + [param dip_length]}]
}

# The limit is the short's mean current over the window that ends as the short opens. The release
# is judged from the opening to the end of the record.
proc bench_short_circuit {} {
    set vout [waveform vout.txt]
    set current [waveform short_current.txt]
    set opened [param short_end]
    figure limit_ma [expr {1e3 * [measure::average $current [expr {$opened - [param limit_window]}] $opened]}]
    figure release_vout_max_v [measure::maximum $vout $opened [lindex $vout end 0]]
    settle_figure $vout $opened release_settle_us
}

# The overload current is the supply's mean over the window that ends as rover starts to fall. The
# release is judged from the start of the falling edge to the end of the record.
proc bench_overload {} {
    set vout [waveform vout.txt]
    set current [waveform supply_current.txt]
    set released [expr {[param overload_at] + [param edge] + [param overload_length]}]
    figure overload_current_ma [expr {-1e3 * [measure::average $current [expr {$released - [param hold_window]}] $released]}]
    figure release_vout_max_v [measure::maximum $vout $released [lindex $vout end 0]]
    settle_figure $vout $released release_settle_us
}

# The overload must hold vout well under its target before the step, or the step would read the
# regulating loop. The step goes on and off, and the worse response of the two counts.
proc bench_limit_loop {} {
    set vout [waveform vout.txt]
    set on [param step_on]
    set off [param step_off]
    set window [param settle_window]
    set held [measure::average $vout [expr {$on - $window}] $on]
    if {$held > 0.95 * [param target]} {
        error "vout is $held V before the step, so the regulator is not in the current limit"
    }
    figure held_vout_v $held

    set overshoot 0.0
    set lobes 0
    foreach {from to} [list $on $off $off [lindex $vout end 0]] {
        set response [measure::step_response $vout $from $to $window]
        set overshoot [expr {max($overshoot, [dict get $response overshoot_pct])}]
        set lobes [expr {max($lobes, [dict get $response lobes])}]
    }
    figure overshoot_pct $overshoot
    figure ring_lobes $lobes
}

# FULL-CHIP BENCHES
# Each bench has a list of checks {name {limit script}}. A script measures its value from the
# waveforms that the bench names, and every check prints that value. A value over the limit, or a
# measurement that cannot be made, counts as one failure.

proc regulation_error_pct {vout time} {
    expr {100 * abs([measure::value_at $vout $time] - 1.2) / 1.2}
}

proc count_failures {bench names checks} {
    set waveforms [lmap name $names {waveform $name.txt}]
    set failures 0
    foreach {name rule} $checks {
        lassign $rule limit script
        if {[catch {apply [list $names $script] {*}$waveforms} value]} {
            puts "$bench: $name not measured: $value"
            incr failures
            continue
        }
        figure $name $value
        if {!($value <= $limit)} {
            incr failures
        }
    }
    figure failures $failures
}

proc bench_full_chip {} {
    count_failures full_chip {vout vin_current atest v1} {
        low_load_error_pct {2 {
            regulation_error_pct $vout [param check_low_load]}}
        high_load_error_pct {2 {
            regulation_error_pct $vout [param check_high_load]}}
        bad_key_error_pct {2 {
            regulation_error_pct $vout [param check_bad_key]}}
        atest_vout_max_v {1.32 {
            measure::maximum $vout [param atest_from] [param check_atest]}}
        atest_pin_error_mv {10 {
            expr {1e3 * abs([measure::value_at $atest [param check_atest]] - [measure::value_at $v1 [param check_atest]])}}}
        power_down_current_ua {1 {
            expr {1e6 * [measure::average $vin_current [param down_from] [param down_to]]}}}
        power_down_vout_v {0.1 {
            measure::maximum $vout [param down_from] [param down_to]}}
        normal_settle_us {20 {
            set from [param normal_from]
            set record [measure::window $vout $from [param normal_to]]
            expr {1e6 * [measure::settling $record $from 1.2 0.02 0.01 10e-6]}}}
        mode_change_vout_max_v {1.32 {
            measure::maximum $vout 0 [param stop]}}
    }
}

# Only the intervals before pass on is entered and after normal is written again are mode changes.
proc bench_full_chip_pass {} {
    count_failures full_chip_pass {vout vin vin_current} {
        pass_high_vin_error_pct {2 {
            regulation_error_pct $vout [param check_pass_high_vin]}}
        pass_on_error_pct {10 {
            set time [param check_pass_on]
            set supply [measure::value_at $vin $time]
            expr {100 * abs([measure::value_at $vout $time] - $supply) / $supply}}}
        pass_stored_error_pct {2 {
            regulation_error_pct $vout [param check_pass_stored]}}
        pass_swing_vout_max_v {1.5 {
            measure::maximum $vout [param pass_swing_from] [param pass_swing_to]}}
        en_low_current_ua {1 {
            expr {1e6 * [measure::average $vin_current [param en_low_current_from] [param en_low_current_to]]}}}
        return_error_pct {2 {
            regulation_error_pct $vout [param check_return]}}
        mode_change_vout_max_v {1.32 {
            expr {max([measure::maximum $vout 0 [param pass_swing_from]], [measure::maximum $vout [param vin_high_from] [param stop]])}}}
    }
}

proc bench_full_chip_pass_guard {} {
    count_failures full_chip_pass_guard {vout} {
        stored_error_pct {2 {
            regulation_error_pct $vout [param check_stored]}}
        enable_restart_vout_max_v {1.5 {
            measure::maximum $vout [param enable_from] [param down_release_from]}}
        enable_restart_error_pct {2 {
            regulation_error_pct $vout [param check_enable]}}
        down_release_vout_max_v {1.5 {
            measure::maximum $vout [param down_release_from] [param down_to_pass_from]}}
        down_release_error_pct {2 {
            regulation_error_pct $vout [param check_down_release]}}
        down_to_pass_vout_max_v {1.5 {
            measure::maximum $vout [param down_to_pass_from] [param stop]}}
        down_to_pass_error_pct {2 {
            regulation_error_pct $vout [param check_down_to_pass]}}
    }
}

proc bench_full_chip_unpowered {} {
    count_failures full_chip_unpowered {vout} {
        start_error_pct {2 {
            regulation_error_pct $vout [param check_start]}}
        ramp_fast_vout_v {0.1 {
            measure::maximum $vout [param ramp_fast_from] [param ramp_fast_to]}}
        ramp_slow_vout_v {0.1 {
            measure::maximum $vout [param ramp_slow_from] [param ramp_slow_to]}}
    }
}

# These decks measure and print their own figures, so only their log is checked here.
foreach name {register_cosim level_shifter mode_logic test_switches lockout lockout_sweep} {
    proc bench_$name {} {}
}

set bench [lindex $argv 0]
if {[lsearch -exact [info procs bench_*] bench_$bench] < 0} {
    puts stderr "post.tcl: unknown bench \"$bench\""
    exit 2
}
if {[catch {
    refuse_transient_op
    bench_$bench
} message]} {
    puts stderr "post.tcl: $bench: $message"
    exit 1
}
