# Post-processing of one bench run: reads the tables in SIGNOFF_DIR and prints its figures

source [file join [file dirname [info script]] measure.tcl]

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

# BENCHES

proc bench_loop {} {
    set gain [measure::loop_gain [table loop_voltage.txt 3] [table loop_current.txt 3]]
    set margins [measure::margins $gain]
    figure phase_margin_deg [dict get $margins phase_margin_deg]
    figure ugf_khz [expr {[dict get $margins ugf_hz] / 1e3}]
    figure dc_gain_db [dict get $margins dc_gain_db]
    figure output_peaking [measure::peaking [table output_impedance.txt 3] [param load_capacitance] 1e3 1e9]
}

proc bench_noise {} {
    set spectrum [waveform noise_spectrum.txt]
    figure vout_uvrms [expr {1e6 * [measure::integrated_noise $spectrum 10 100e3]}]
}

proc bench_supply_rejection {} {
    set response [table supply_response.txt 3]
    figure psrr_1k_db [expr {-[measure::db_at $response 1e3]}]
    figure psrr_100k_db [expr {-[measure::db_at $response 100e3]}]
}

proc bench_load_step {} {
    set vout [waveform vout.txt]
    set start [param step_start]
    set before [measure::value_at $vout $start]
    set low [measure::minimum $vout $start [param step_end]]
    figure undershoot_mv [expr {1e3 * ($before - $low)}]
}

proc bench_quiescent {} {
    set current [waveform vin_current.txt]
    set from [param average_from]
    set to [lindex $current end 0]
    figure iq_ua [expr {1e6 * [measure::average $current $from $to]}]
}

proc bench_accuracy {} {
    set vout [waveform vout.txt]
    set to [lindex $vout end 0]
    set final [measure::average $vout [expr {$to - [param flat_window]}] $to]
    figure vout_error_pct [expr {100.0 * abs($final - [param target]) / [param target]}]
}

# Settling within 1% of the final value, from en rising or from the end of the input ramp.
proc bench_settle {start} {
    set vout [waveform vout.txt]
    set time [measure::settling $vout $start [param target] 0.02 0.01 [param flat_window]]
    figure settle_us [expr {1e6 * $time}]
}

set bench [lindex $argv 0]
switch -- $bench {
    loop - noise - supply_rejection - load_step - quiescent - accuracy {
        bench_$bench
    }
    enable {
        bench_settle [param settle_from]
    }
    power_up {
        bench_settle [expr {[param ramp_start] + [param ramp]}]
    }
    default {
        puts stderr "post.tcl: unknown bench \"$bench\""
        exit 2
    }
}
