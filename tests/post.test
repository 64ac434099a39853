package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]

# The logs come from ngspice itself, on a deck whose operating point is forced into the transient
# fallback and on the same deck with its normal methods.
proc ngspice_log {fallback} {
    set channel [open [file join $::root tests cases transient_fallback.sp] r]
    set deck [read $channel]
    close $channel
    if {!$fallback} {
        regsub -line {^\.option .*$} $deck {} deck
    }
    set path [makeFile $deck [expr {$fallback ? "fallback.sp" : "normal.sp"}]]
    catch {exec ngspice -b $path 2>@1} log
    return $log
}

set fallback_log [ngspice_log 1]
set normal_log [ngspice_log 0]

# FULL-CHIP RECORDS
# A record holds the check times of a bench's stimulus, a normal log and its waveforms on a 0.1 us
# grid, from the bench's levels at each time (us). Every level meets its checks, and changes
# {waveform {from to level} ...} overwrite a waveform from one time to another.
proc chip_record {dir bench {changes {}}} {
    file mkdir $dir
    set params [open [file join $dir run.sp] w]
    puts $params "* record"
    set source [open [file join $::root benches ${bench}_stimulus.inc] r]
    foreach line [split [read $source] \n] {
        if {[string match .param* $line]} { puts $params $line }
        regexp {^\.param stop=(\S+)$} $line -> stop
    }
    close $source
    close $params
    set log [open [file join $dir run.log] w]
    puts -nonewline $log $::normal_log
    close $log

    set tables {}
    for {set k 0} {$k <= round($stop * 1e7)} {incr k} {
        set us [expr {$k * 0.1}]
        set levels [dict merge {vout 1.2 vin 3.0 vin_current 100e-6 atest 0.8 v1 0.8} [${bench}_levels $us]]
        foreach {name change} $changes {
            lassign $change from to level
            if {$us >= $from && $us < $to} { dict set levels $name $level }
        }
        dict for {name level} $levels {
            dict lappend tables $name "[expr {$k * 1e-7}] $level"
        }
    }
    dict for {name rows} $tables {
        set channel [open [file join $dir $name.txt] w]
        puts $channel "time value"
        puts $channel [join $rows \n]
        close $channel
    }
}

# Power down from 200 us, and the settling after the normal frame at 240 us an exponential of 1 us,
# which reads 1 us times ln 100.
proc full_chip_levels {us} {
    if {$us >= 200 && $us < 240} {
        return {vout 0.0 vin_current 0.2e-6}
    } elseif {$us >= 240} {
        return [list vout [expr {1.2 * (1 - exp(-($us - 240) / 1.0))}]]
    }
}

# vin at 3.6 V, and at 1.3 V from 90 to 150 us and from 190 us; pass on gives 1.29 V, and vout is
# off through the lockout on the way up and while en is low.
proc full_chip_pass_levels {us} {
    set supply [expr {$us >= 90 && $us < 150 || $us >= 190 && $us < 250 ? 1.3 : 3.6}]
    if {$us >= 100 && $us < 140 || $us >= 195 && $us < 200} {
        set output 1.29
    } elseif {$us >= 140 && $us < 160 || $us >= 200 && $us < 265} {
        set output 0.0
    } else {
        set output 1.2
    }
    set drawn [expr {$us >= 210 && $us < 240 ? 0.2e-6 : 100e-6}]
    list vin $supply vout $output vin_current $drawn
}

# Off while en is low and in each power down
proc full_chip_pass_guard_levels {us} {
    if {$us >= 82 && $us < 105 || $us >= 152 && $us < 185 || $us >= 232 && $us < 265} {
        return {vout 0.0}
    }
}

# Off from the power-off at 45 us, with the output at 10 mV through both ramps
proc full_chip_unpowered_levels {us} {
    if {$us >= 45} {
        return {vout 0.01}
    }
}

proc post {dir bench} {
    set ::env(SIGNOFF_DIR) $dir
    catch {exec tclsh [file join $::root benches post.tcl] $bench 2>@1} output
    return $output
}

proc figure_of {output name} {
    if {![regexp -line "^$name = (\\S+)$" $output -> value]} {
        return "no $name"
    }
    return $value
}

# FULL CHIP

test full_chip-1 {a record that meets every check counts no failure} -body {
    set dir [file join [temporaryDirectory] good]
    chip_record $dir full_chip
    set output [post $dir full_chip]
    set settle [figure_of $output normal_settle_us]
    list [figure_of $output failures] [expr {abs($settle - log(100)) < 0.1}] [figure_of $output mode_change_vout_max_v]
} -result {0 1 1.2}

test full_chip-2 {an output off by 0.2 V at the low-load check is one failure} -body {
    set dir [file join [temporaryDirectory] low]
    chip_record $dir full_chip {vout {39 41 1.0}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [format %.2f [figure_of $output low_load_error_pct]]
} -result {1 16.67}

test full_chip-3 {current drawn in power down is caught} -body {
    set dir [file join [temporaryDirectory] down]
    chip_record $dir full_chip {vin_current {210 240 5e-6}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [format %.2f [figure_of $output power_down_current_ua]]
} -result {1 5.00}

test full_chip-4 {a missing waveform stops the bench with no failure count, so its rows fail} -body {
    set dir [file join [temporaryDirectory] missing]
    chip_record $dir full_chip
    file delete [file join $dir atest.txt]
    set output [post $dir full_chip]
    list [figure_of $output failures] [regexp {no table .*atest.txt} $output]
} -result {{no failures} 1}

test full_chip-5 {an overshoot at a mode change is caught} -body {
    set dir [file join [temporaryDirectory] overshoot]
    chip_record $dir full_chip {vout {241 242 1.4}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [figure_of $output mode_change_vout_max_v]
} -result {1 1.4}

test full_chip-6 {a pin 20 mV away from v1 at the end of atest entry is caught} -body {
    set dir [file join [temporaryDirectory] atest]
    chip_record $dir full_chip {atest {165 175 0.78}}
    set output [post $dir full_chip]
    list [figure_of $output failures] [format %.1f [figure_of $output atest_pin_error_mv]]
} -result {1 20.0}

# PASS ON

test full_chip_pass-1 {a record that meets every check counts no failure} -body {
    set dir [file join [temporaryDirectory] pass_good]
    chip_record $dir full_chip_pass
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [format %.3f [figure_of $output pass_on_error_pct]] [figure_of $output pass_swing_vout_max_v]
} -result {0 0.769 1.29}

test full_chip_pass-2 {the pass-on interval, where vout follows vin, is no mode-change overshoot} -body {
    set dir [file join [temporaryDirectory] pass_on]
    chip_record $dir full_chip_pass {vout {105 135 1.35}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [figure_of $output mode_change_vout_max_v]
} -result {0 1.2}

test full_chip_pass-3 {an output over 1.5 V while vin swings with pass on stored is caught} -body {
    set dir [file join [temporaryDirectory] pass_swing]
    chip_record $dir full_chip_pass {vout {150 152 1.6}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [figure_of $output pass_swing_vout_max_v] [figure_of $output mode_change_vout_max_v]
} -result {1 1.6 1.2}

test full_chip_pass-4 {pass on that takes vin onto vout at 3.6 V is caught} -body {
    set dir [file join [temporaryDirectory] pass_high]
    chip_record $dir full_chip_pass {vout {74 76 1.1}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [format %.2f [figure_of $output pass_high_vin_error_pct]]
} -result {1 8.33}

test full_chip_pass-5 {a regulator left off after vin returns with pass on stored is caught} -body {
    set dir [file join [temporaryDirectory] pass_stored]
    chip_record $dir full_chip_pass {vout {170 190 0.0}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [format %.1f [figure_of $output pass_stored_error_pct]]
} -result {1 100.0}

test full_chip_pass-6 {current drawn with en low and pass on stored is caught} -body {
    set dir [file join [temporaryDirectory] pass_en_low]
    chip_record $dir full_chip_pass {vin_current {215 235 3e-6}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [format %.2f [figure_of $output en_low_current_ua]]
} -result {1 3.00}

test full_chip_pass-7 {the higher of the peaks before pass on and after normal counts, in either order} -body {
    set peaks {}
    foreach {first second} {1.35 1.4 1.4 1.35} {
        set dir [file join [temporaryDirectory] pass_peaks]
        file delete -force $dir
        chip_record $dir full_chip_pass [list vout [list 20 21 $first] vout [list 280 281 $second]]
        set output [post $dir full_chip_pass]
        lappend peaks [figure_of $output failures] [figure_of $output mode_change_vout_max_v]
    }
    set peaks
} -result {1 1.4 1 1.4}

test full_chip_pass-8 {a regulator that stays off after normal is written again is caught} -body {
    set dir [file join [temporaryDirectory] pass_return]
    chip_record $dir full_chip_pass {vout {265 305 0.0}}
    set output [post $dir full_chip_pass]
    list [figure_of $output failures] [format %.1f [figure_of $output return_error_pct]]
} -result {1 100.0}

# PASS GUARD
# Each restart of the bias reads its peak only from its own interval.

test full_chip_pass_guard-1 {a record that meets every check counts no failure} -body {
    set dir [file join [temporaryDirectory] guard_good]
    chip_record $dir full_chip_pass_guard
    set output [post $dir full_chip_pass_guard]
    list [figure_of $output failures] [figure_of $output enable_restart_vout_max_v] [figure_of $output down_to_pass_vout_max_v]
} -result {0 1.2 1.2}

test full_chip_pass_guard-2 {vout taken to vin at each restart is caught in its own interval} -body {
    set peaks {}
    foreach at {105 185 265} {
        set dir [file join [temporaryDirectory] guard_peak]
        file delete -force $dir
        chip_record $dir full_chip_pass_guard [list vout [list $at [expr {$at + 1}] 3.6]]
        set output [post $dir full_chip_pass_guard]
        lappend peaks [list [figure_of $output failures] [figure_of $output enable_restart_vout_max_v] \
            [figure_of $output down_release_vout_max_v] [figure_of $output down_to_pass_vout_max_v]]
    }
    set peaks
} -result {{1 3.6 1.2 1.2} {1 1.2 3.6 1.2} {1 1.2 1.2 3.6}}

test full_chip_pass_guard-3 {1.5 V is taken and 1.51 V refused} -body {
    set counts {}
    foreach peak {1.5 1.51} {
        set dir [file join [temporaryDirectory] guard_edge]
        file delete -force $dir
        chip_record $dir full_chip_pass_guard [list vout [list 106 107 $peak]]
        lappend counts [figure_of [post $dir full_chip_pass_guard] failures]
    }
    set counts
} -result {0 1}

test full_chip_pass_guard-4 {a regulator that stays off after pass on is written from power down is caught} -body {
    set dir [file join [temporaryDirectory] guard_off]
    chip_record $dir full_chip_pass_guard {vout {265 305 0.0}}
    set output [post $dir full_chip_pass_guard]
    list [figure_of $output failures] [format %.1f [figure_of $output down_to_pass_error_pct]] [figure_of $output down_to_pass_vout_max_v]
} -result {1 100.0 1.2}

test full_chip_pass_guard-5 {a garbled output table stops the bench with no failure count} -body {
    set dir [file join [temporaryDirectory] guard_garbled]
    chip_record $dir full_chip_pass_guard
    set channel [open [file join $dir vout.txt] a]
    puts $channel "3.06e-4 high"
    close $channel
    set output [post $dir full_chip_pass_guard]
    list [figure_of $output failures] [regexp {not a number "high"} $output]
} -result {{no failures} 1}

# UNPOWERED

test full_chip_unpowered-1 {a record that meets every check counts no failure, and the regulating start is no ramp} -body {
    set dir [file join [temporaryDirectory] unpowered_good]
    chip_record $dir full_chip_unpowered
    set output [post $dir full_chip_unpowered]
    list [figure_of $output failures] [figure_of $output ramp_fast_vout_v] [figure_of $output ramp_slow_vout_v]
} -result {0 0.01 0.01}

test full_chip_unpowered-2 {an output raised by either ramp is caught on that ramp} -body {
    set peaks {}
    foreach at {72 600} {
        set dir [file join [temporaryDirectory] unpowered_ramp]
        file delete -force $dir
        chip_record $dir full_chip_unpowered [list vout [list $at [expr {$at + 1}] 0.3]]
        set output [post $dir full_chip_unpowered]
        lappend peaks [figure_of $output failures] [figure_of $output ramp_fast_vout_v] [figure_of $output ramp_slow_vout_v]
    }
    set peaks
} -result {1 0.3 0.01 1 0.01 0.3}

test full_chip_unpowered-3 {a record that ends before the slow ramp does is one failure} -body {
    set dir [file join [temporaryDirectory] unpowered_short]
    chip_record $dir full_chip_unpowered
    set channel [open [file join $dir vout.txt] r]
    set rows [lrange [split [string trim [read $channel]] \n] 0 9000]
    close $channel
    set channel [open [file join $dir vout.txt] w]
    puts $channel [join $rows \n]
    close $channel
    set output [post $dir full_chip_unpowered]
    list [figure_of $output failures] [figure_of $output ramp_slow_vout_v] [regexp {ramp_slow_vout_v not measured} $output]
} -result {1 {no ramp_slow_vout_v} 1}

# RUNS OF THE REGULATOR BENCHES
# A run folder holds what signoff leaves for the post: the deck that ran, ngspice's log and the tables.

set run_folders {}

proc run_folder {name files} {
    lappend ::run_folders $name
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    dict for {file text} $files {
        set channel [open [file join $dir $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $dir
}

proc printed_vout {vout} {
    format "v(vout) = %.10e\n" $vout
}

# A flat 100 nV/rtHz spectrum from 10 Hz to 100 kHz, which integrates to 31.6 uVrms.
proc noise_run {name vout {log {}}} {
    if {$log eq {}} { set log $::normal_log }
    set spectrum "frequency onoise_spectrum\n"
    for {set k 0} {$k <= 160} {incr k} {
        append spectrum [format "%.10e 1e-7\n" [expr {10 ** (1 + $k * 0.025)}]]
    }
    run_folder $name [dict create run.sp "* noise\n.param target=1.2\n" run.log $log \
        operating_point.txt [printed_vout $vout] noise_spectrum.txt $spectrum]
}

# The output follows the input 60 dB down at 1 kHz and 30 dB down at 100 kHz.
proc supply_run {name vout} {
    set response "frequency v(vout) v(vout)\n100 1e-3 0\n1000 1e-3 0\n1e5 0.0316227766 0\n1e6 0.1 0\n"
    run_folder $name [dict create run.sp "* supply rejection\n.param target=1.2\n" run.log $::normal_log \
        operating_point.txt [printed_vout $vout] supply_response.txt $response]
}

# 96 uA drawn throughout, with vout at a level that can move between two times. The meters give
# 52.3 uA to the pass device (0.7 uA leave through its sense pin), 36 to the core, 4.5 to the bias,
# 1.8 to the lockout, 0.71 to the sense finger and limit and 0.69 to the rest.
set quiescent_meters {pass 53e-6 sense -0.7e-6 core 36e-6 bias 4.5e-6 lockout 1.8e-6 limit 0.01e-6 rest 0.69e-6}

proc quiescent_run {name vout {from 0} {to 0} {level 0} {meters {}}} {
    set meters [dict merge $::quiescent_meters $meters]
    set current "time vin_current\n"
    set output "time v(vout)\n"
    set tables [dict map {meter value} $meters { set value "time i(v.xdut.vmeter_$meter)\n" }]
    for {set k 0} {$k <= 400} {incr k} {
        set t [expr {$k * 1e-7}]
        set v [expr {$t >= $from && $t < $to ? $level : $vout}]
        append current "$t 96e-6\n"
        append output "$t $v\n"
        dict for {meter value} $meters {
            dict append tables $meter "$t $value\n"
        }
    }
    set files [dict create run.sp "* quiescent\n.param target=1.2 iload=0 average_from=20u sum_tolerance=10n\n" \
        run.log $::normal_log vin_current.txt $current vout.txt $output]
    dict for {meter table} $tables {
        dict set files meter_$meter.txt $table
    }
    run_folder $name $files
}

test noise-1 {a regulating run gives its noise and output} -body {
    set output [post [noise_run noise_good 1.2] noise]
    list [format %.2f [figure_of $output vout_uvrms]] [figure_of $output vout_v]
} -result {31.62 1.2}

test noise-2 {a regulator that is off gives no noise figure} -body {
    set output [post [noise_run noise_off 0.0007] noise]
    list [figure_of $output vout_uvrms] [string match "*vout is 0.0007 V, not within 2% of 1.2 V*" $output]
} -result {{no vout_uvrms} 1}

test noise-3 {the 2% band: 1.22 V is taken and 1.23 V refused} -body {
    list [figure_of [post [noise_run noise_inside 1.22] noise] vout_v] \
        [figure_of [post [noise_run noise_outside 1.23] noise] vout_uvrms]
} -result {1.22 {no vout_uvrms}}

test supply_rejection-1 {a regulating run gives its rejection} -body {
    set output [post [supply_run supply_good 1.2] supply_rejection]
    list [format %.2f [figure_of $output psrr_1k_db]] [format %.2f [figure_of $output psrr_100k_db]]
} -result {60.00 30.00}

test supply_rejection-2 {an output below its target gives no rejection figure} -body {
    set output [post [supply_run supply_low 1.15] supply_rejection]
    list [figure_of $output psrr_1k_db] [string match "*vout is 1.15 V*" $output]
} -result {{no psrr_1k_db} 1}

# From en at 2 us the output settles to a level, and the last 5 us are averaged. A change sets vout
# to a level between two times in us.
proc accuracy_run {name level {changes {}}} {
    set output "time v(vout)\n"
    for {set k 0} {$k <= 400} {incr k} {
        set us [expr {$k * 0.1}]
        set vout [expr {$us < 2 ? 0.0 : $level * (1 - exp(-($us - 2) / 2.0))}]
        foreach {wave value} $changes {
            lassign $value from to set_level
            if {$us >= $from && $us < $to} { set $wave $set_level }
        }
        append output [format "%.10e %.10e\n" [expr {$us * 1e-6}] $vout]
    }
    run_folder $name [dict create run.sp "* accuracy\n.param target=1.2 iload=5m flat_window=5u enable_at=2u\n" \
        run.log $::normal_log vout.txt $output]
}

test accuracy-1 {an output settling 6 mV high and one 12 mV low read 0.5% and 1%} -body {
    list [format %.3f [figure_of [post [accuracy_run accuracy_high 1.206] accuracy] vout_error_pct]] \
        [format %.3f [figure_of [post [accuracy_run accuracy_low 1.188] accuracy] vout_error_pct]]
} -result {0.500 1.000}

test accuracy-2 {only the last 5 us count} -body {
    format %.3f [figure_of [post [accuracy_run accuracy_early 1.2 {vout {20 30 1.5}}] accuracy] vout_error_pct]
} -result {0.000}

test accuracy-3 {a missing or garbled output table gives no figure} -body {
    set dir [accuracy_run accuracy_missing 1.2]
    file delete [file join $dir vout.txt]
    set garbled [accuracy_run accuracy_garbled 1.2]
    set channel [open [file join $garbled vout.txt] a]
    puts $channel "4.1e-5 1,2"
    close $channel
    list [figure_of [post $dir accuracy] vout_error_pct] [figure_of [post $garbled accuracy] vout_error_pct]
} -result {{no vout_error_pct} {no vout_error_pct}}

test quiescent-1 {a regulating run gives its current and the current of each block} -body {
    set output [post [quiescent_run quiescent_good 1.2] quiescent]
    concat [format %.3f [figure_of $output iq_ua]] [figure_of $output vout_v] [lmap block {
        pass_device core bias lockout sense_and_limit rest} { format %.3f [figure_of $output ${block}_ua] }]
} -result {96.000 1.2 52.300 36.000 4.500 1.800 0.710 0.690}

test quiescent-2 {with en held low the current is refused} -body {
    set output [post [quiescent_run quiescent_off 0.0] quiescent]
    list [figure_of $output iq_ua] [string match "*vout is 0.0 V*" $output]
} -result {{no iq_ua} 1}

test quiescent-3 {a dip out of the band inside the averaging window is refused} -body {
    figure_of [post [quiescent_run quiescent_dip 1.2 30e-6 31e-6 1.1] quiescent] iq_ua
} -result {no iq_ua}

test quiescent-4 {a dip before the averaging window is not} -body {
    format %.3f [figure_of [post [quiescent_run quiescent_early 1.2 5e-6 6e-6 0.0] quiescent] iq_ua]
} -result 96.000

test quiescent-5 {blocks that draw 1 uA less than the input give no figure} -body {
    set output [post [quiescent_run quiescent_short 1.2 0 0 0 {rest -0.31e-6}] quiescent]
    list [figure_of $output iq_ua] [figure_of $output core_ua] [string match "*the blocks draw 95.0* and the input 96.0*" $output]
} -result {{no iq_ua} {no core_ua} 1}

test quiescent-6 {a missing meter table gives no figure} -body {
    set dir [quiescent_run quiescent_missing 1.2]
    file delete [file join $dir meter_bias.txt]
    set output [post $dir quiescent]
    list [figure_of $output iq_ua] [string match "*no table*meter_bias.txt*" $output]
} -result {{no iq_ua} 1}

test quiescent-7 {a garbled meter table gives no figure} -body {
    set dir [quiescent_run quiescent_garbled 1.2]
    set channel [open [file join $dir meter_core.txt] a]
    puts $channel "4.01e-5 3.6e-5x"
    close $channel
    figure_of [post $dir quiescent] core_ua
} -result {no core_ua}

# Probe tables of the two-pole loop 1000 / ((1 + s/1 kHz)(1 + s/1 MHz)) seen through a probe
# loaded by Z = 1 ohm and Y = 1 mS, and a bare 100 pF on the output. By closed form the loop
# crosses one at 786 kHz with 51.9 degrees of margin.
proc loop_run {name} {
    set z {1.0 0.0}
    set y {1e-3 0.0}
    set zy [measure::cmul $z $y]
    set voltage "frequency v(tap) v(tap)\n"
    set current "frequency probe_current probe_current\n"
    set impedance "frequency v(vout) v(vout)\n"
    for {set k 0} {$k <= 320} {incr k} {
        set f [expr {10 ** (1 + $k * 0.025)}]
        set gain [measure::cdiv {1000.0 0.0} [measure::cmul [list 1.0 [expr {$f / 1e3}]] [list 1.0 [expr {$f / 1e6}]]]]
        set h [measure::cmul {-1.0 0.0} [measure::cmul $gain [measure::cadd {1.0 0.0} $zy]]]
        set denominator [measure::csub [measure::cadd {1.0 0.0} $zy] $h]
        set vx [measure::csub [measure::cdiv {1.0 0.0} $denominator] {1.0 0.0}]
        set ip [measure::cdiv $zy $denominator]
        append voltage [format "%.12e %.12e %.12e\n" $f {*}$vx]
        append current [format "%.12e %.12e %.12e\n" $f {*}$ip]
        append impedance [format "%.12e 0 %.12e\n" $f [expr {-1.0 / (2 * acos(-1) * $f * 100e-12)}]]
    }
    run_folder $name [dict create run.sp "* loop\n.param iload=5m\n.param load_capacitance=100p\n" run.log $::normal_log \
        loop_voltage.txt $voltage loop_current.txt $current output_impedance.txt $impedance]
}

test loop-1 {the loop bench names the gain at its first frequency for what it is} -body {
    set output [post [loop_run loop_good] loop]
    list [format %.3f [figure_of $output output_peaking]] [format %.1f [figure_of $output phase_margin_deg]] \
        [figure_of $output unity_crossings] [format %.2f [figure_of $output loop_gain_10hz_db]] [figure_of $output dc_gain_db]
} -result {1.000 51.9 1 60.00 {no dc_gain_db}}

# A short from 20 to 120 us that draws a level of current, an output of the current times 1 ohm
# while shorted, and after the opening an exponential of 1 us from 0.02 V up to 1.2 V, which
# comes within 1% after 1 us times ln(1.18 / 0.012), or 4.59 us. A change sets a waveform to a
# level between two times in us.
proc short_run {name {changes {}}} {
    set current "time i(vshort_meter)\n"
    set output "time v(vout)\n"
    for {set k 0} {$k <= 3200} {incr k} {
        set us [expr {$k * 0.05}]
        set drawn [expr {$us >= 20 && $us < 120 ? 20e-3 : 0.0}]
        foreach {wave value} $changes {
            lassign $value from to level
            if {$wave eq "current" && $us >= $from && $us < $to} { set drawn $level }
        }
        if {$us < 20} {
            set vout 1.2
        } elseif {$us < 120} {
            set vout $drawn
        } else {
            set vout [expr {1.2 - 1.18 * exp(-($us - 120))}]
        }
        foreach {wave value} $changes {
            lassign $value from to level
            if {$wave eq "vout" && $us >= $from && $us < $to} { set vout $level }
        }
        append current [format "%.10e %.10e\n" [expr {$us * 1e-6}] $drawn]
        append output [format "%.10e %.10e\n" [expr {$us * 1e-6}] $vout]
    }
    run_folder $name [dict create run.sp "* short\n.param target=1.2 iload=0 short_start=20u short_end=120u limit_window=30u flat_window=10u\n" \
        run.log $::normal_log short_current.txt $current vout.txt $output]
}

test short_circuit-1 {a short of 20 mA reads 20 mA, and the release its peak and settling} -body {
    set output [post [short_run short_good] short_circuit]
    list [format %.2f [figure_of $output limit_ma]] [figure_of $output release_vout_max_v] \
        [expr {abs([figure_of $output release_settle_us] - log(1.18 / 0.012)) < 0.06}]
} -result {20.00 1.2 1}

test short_circuit-2 {a short of 40 mA reads twice as much} -body {
    format %.2f [figure_of [post [short_run short_double {current {20 120 40e-3}}] short_circuit] limit_ma]
} -result 40.00

test short_circuit-3 {only the end of the short counts, after the limit has settled} -body {
    format %.2f [figure_of [post [short_run short_settling {current {20 90 40e-3}}] short_circuit] limit_ma]
} -result 20.00

test short_circuit-4 {an overshoot after the opening is found} -body {
    set output [post [short_run short_overshoot {vout {121 121.5 1.35}}] short_circuit]
    list [figure_of $output release_vout_max_v] [expr {[figure_of $output release_settle_us] > 1.4}]
} -result {1.35 1}

test short_circuit-5 {a peak before the opening is no release overshoot} -body {
    figure_of [post [short_run short_early {vout {10 11 1.5}}] short_circuit] release_vout_max_v
} -result 1.2

test short_circuit-6 {a missing current table gives no figure} -body {
    set dir [short_run short_missing]
    file delete [file join $dir short_current.txt]
    set output [post $dir short_circuit]
    list [figure_of $output limit_ma] [figure_of $output release_vout_max_v] [regexp {no table .*short_current.txt} $output]
} -result {{no limit_ma} {no release_vout_max_v} 1}

test short_circuit-7 {a garbled current table gives no figure} -body {
    set dir [short_run short_garbled]
    set channel [open [file join $dir short_current.txt] a]
    puts $channel "1.6e-4 nan"
    close $channel
    figure_of [post $dir short_circuit] limit_ma
} -result {no limit_ma}

test short_circuit-8 {an output that never comes back gives no settling} -body {
    set output [post [short_run short_stuck {vout {120 160.1 0.02}}] short_circuit]
    list [figure_of $output release_settle_us] [string match "*rests at 0.0*, not within 2.0% of 1.2*" $output]
} -result {{no release_settle_us} 1}

# An overload from 30 to 61 us with 1 us edges that draws 15 mA from the supply and holds vout at
# 1.0 V. From the start of the removal vout comes back as 1.2 + 0.1 exp(-t / 1 us), which peaks at
# 1.3 V and comes within 1% after 1 us times ln(0.1 / 0.012), or 2.12 us. A change sets a waveform
# to a level between two times in us.
proc overload_run {name {changes {}}} {
    set current "time i(vsupply)\n"
    set output "time v(vout)\n"
    for {set k 0} {$k <= 2100} {incr k} {
        set us [expr {$k * 0.05}]
        if {$us < 30 || $us >= 61} {
            set drawn -5e-3
        } else {
            set drawn -15e-3
        }
        if {$us < 30} {
            set vout 1.2
        } elseif {$us < 61} {
            set vout 1.0
        } else {
            set vout [expr {1.2 + 0.1 * exp(-($us - 61))}]
        }
        foreach {wave value} $changes {
            lassign $value from to level
            if {$us >= $from && $us < $to} { set $wave $level }
        }
        append current [format "%.10e %.10e\n" [expr {$us * 1e-6}] $drawn]
        append output [format "%.10e %.10e\n" [expr {$us * 1e-6}] $vout]
    }
    run_folder $name [dict create run.sp "* overload\n.param target=1.2 iload=5m rover=50 edge=1u overload_at=30u overload_length=30u\n.param flat_window=10u hold_window=5u\n" \
        run.log $::normal_log supply_current.txt $current vout.txt $output]
}

test overload-1 {an overload of 15 mA reads 15 mA, and the release its peak and settling} -body {
    set output [post [overload_run overload_good] overload]
    list [format %.2f [figure_of $output overload_current_ma]] [format %.3f [figure_of $output release_vout_max_v]] \
        [expr {abs([figure_of $output release_settle_us] - log(0.1 / 0.012)) < 0.06}]
} -result {15.00 1.300 1}

test overload-2 {twice the current and a peak of 1.4 V after the release are read as such} -body {
    set output [post [overload_run overload_double {drawn {30 61 -30e-3} vout {63 63.5 1.4}}] overload]
    list [format %.2f [figure_of $output overload_current_ma]] [figure_of $output release_vout_max_v] \
        [expr {[figure_of $output release_settle_us] > 2.4}]
} -result {30.00 1.4 1}

test overload-3 {a peak before the release, and the current before the hold window, do not count} -body {
    set output [post [overload_run overload_early {vout {31 32 1.5} drawn {31 55 -40e-3}}] overload]
    list [format %.2f [figure_of $output overload_current_ma]] [format %.3f [figure_of $output release_vout_max_v]]
} -result {15.00 1.300}

test overload-4 {a missing current table gives no figure} -body {
    set dir [overload_run overload_missing]
    file delete [file join $dir supply_current.txt]
    set output [post $dir overload]
    list [figure_of $output overload_current_ma] [figure_of $output release_vout_max_v] [regexp {no table .*supply_current.txt} $output]
} -result {{no overload_current_ma} {no release_vout_max_v} 1}

test overload-5 {a garbled output table gives no figure} -body {
    set dir [overload_run overload_garbled]
    set channel [open [file join $dir vout.txt] a]
    puts $channel "1.1e-4 1.2x"
    close $channel
    figure_of [post $dir overload] release_vout_max_v
} -result {no release_vout_max_v}

test overload-6 {an output that stays low after the release gives no settling} -body {
    set output [post [overload_run overload_stuck {vout {61 105.1 1.0}}] overload]
    list [figure_of $output release_settle_us] [string match "*rests at 1.0*, not within 2.0% of 1.2*" $output]
} -result {{no release_settle_us} 1}

# The regulator held at 0.6 V in the limit. The 0.5 mA step goes on at 20 us and off at 32 us, and
# vout answers each edge with a second-order step of 1 MHz whose damping is given for each edge.
# At damping 0.3 it overshoots by 37.2% in two lobes, at 0.5 by 16.3% in one.
proc limit_run {name on_zeta off_zeta {held 0.6}} {
    set wn [expr {2 * acos(-1) * 1e6}]
    set output "time v(vout)\n"
    for {set k 0} {$k <= 4400} {incr k} {
        set us [expr {$k * 0.01}]
        set vout $held
        foreach {edge zeta change} [list 20 $on_zeta -0.02 32 $off_zeta 0.02] {
            if {$us <= $edge} continue
            set s [expr {($us - $edge) * 1e-6}]
            set wd [expr {$wn * sqrt(1 - $zeta ** 2)}]
            set y [expr {1 - exp(-$zeta * $wn * $s) / sqrt(1 - $zeta ** 2) * sin($wd * $s + acos($zeta))}]
            set vout [expr {$vout + $change * $y}]
        }
        append output [format "%.10e %.10e\n" [expr {$us * 1e-6}] $vout]
    }
    run_folder $name [dict create run.sp "* limit loop\n.param target=1.2 iload=5m rover=50 step=0.5m edge=100n\n.param step_on=20u step_off=32u settle_window=2u\n" \
        run.log $::normal_log vout.txt $output]
}

test limit_loop-1 {the worse edge counts, whether it is the step on or the step off} -body {
    set first [post [limit_run limit_on_worse 0.3 0.5] limit_loop]
    set second [post [limit_run limit_off_worse 0.5 0.3] limit_loop]
    lmap output [list $first $second] {
        list [format %.1f [figure_of $output overshoot_pct]] [figure_of $output ring_lobes]
    }
} -result {{37.2 2} {37.2 2}}

test limit_loop-2 {two well damped edges give one lobe and the larger of two overshoots} -body {
    set output [post [limit_run limit_damped 0.5 0.7] limit_loop]
    list [format %.1f [figure_of $output overshoot_pct]] [figure_of $output ring_lobes] [figure_of $output held_vout_v]
} -result {16.3 1 0.6}

test limit_loop-3 {a regulator that is not held in the limit gives no figure} -body {
    set output [post [limit_run limit_regulating 0.5 0.5 1.2] limit_loop]
    list [figure_of $output overshoot_pct] [string match "*not in the current limit*" $output]
} -result {{no overshoot_pct} 1}

test limit_loop-4 {a missing output table gives no figure} -body {
    set dir [limit_run limit_missing 0.5 0.5]
    file delete [file join $dir vout.txt]
    figure_of [post $dir limit_loop] ring_lobes
} -result {no ring_lobes}

# A dip of vin from 30 us with 2 us edges, held 20 us, so vin is back at 54 us. vout sags to 1.0 V
# during the dip, and from 54 us comes back as 1.2 + 0.05 exp(-t / 1 us), which peaks at 1.25 V and
# comes within 1% after 1 us times ln(0.05 / 0.012), or 1.43 us. A change sets vout to a level
# between two times in us.
proc brown_out_run {name {changes {}}} {
    set output "time v(vout)\n"
    for {set k 0} {$k <= 1900} {incr k} {
        set us [expr {$k * 0.05}]
        if {$us < 30} {
            set vout 1.2
        } elseif {$us < 54} {
            set vout 1.0
        } else {
            set vout [expr {1.2 + 0.05 * exp(-($us - 54))}]
        }
        foreach {wave value} $changes {
            lassign $value from to level
            if {$us >= $from && $us < $to} { set $wave $level }
        }
        append output [format "%.10e %.10e\n" [expr {$us * 1e-6}] $vout]
    }
    run_folder $name [dict create run.sp "* brown out\n.param target=1.2 iload=0 dip=1.0 edge=2u dip_at=30u dip_length=20u flat_window=10u\n" \
        run.log $::normal_log vout.txt $output]
}

test brown_out-1 {the peak after vin returns and the settling from the end of its rising edge} -body {
    set output [post [brown_out_run brown_out_good] brown_out]
    list [format %.3f [figure_of $output vout_max_v]] [expr {abs([figure_of $output settle_us] - log(0.05 / 0.012)) < 0.06}]
} -result {1.250 1}

test brown_out-2 {a peak during the dip counts, and the sag in the dip is no settling time} -body {
    set output [post [brown_out_run brown_out_peak {vout {40 41 1.3}}] brown_out]
    list [figure_of $output vout_max_v] [expr {abs([figure_of $output settle_us] - log(0.05 / 0.012)) < 0.06}]
} -result {1.3 1}

test brown_out-3 {a disturbance 10 us after the return is counted from the end of the edge, not its start} -body {
    set output [post [brown_out_run brown_out_late {vout {64 64.5 1.1}}] brown_out]
    format %.2f [figure_of $output settle_us]
} -result {10.45}

test brown_out-4 {an output that stays low after vin returns gives no settling} -body {
    set output [post [brown_out_run brown_out_stuck {vout {54 95.1 1.0}}] brown_out]
    list [figure_of $output settle_us] [string match "*rests at 1.0*, not within 2.0% of 1.2*" $output]
} -result {{no settle_us} 1}

test brown_out-5 {a garbled output table gives no figure} -body {
    set dir [brown_out_run brown_out_garbled]
    set channel [open [file join $dir vout.txt] a]
    puts $channel "9.6e-5 1.2x"
    close $channel
    set output [post $dir brown_out]
    list [figure_of $output vout_max_v] [figure_of $output settle_us]
} -result {{no vout_max_v} {no settle_us}}

test brown_out-6 {a missing output table gives no figure} -body {
    set dir [brown_out_run brown_out_missing]
    file delete [file join $dir vout.txt]
    figure_of [post $dir brown_out] vout_max_v
} -result {no vout_max_v}

# TRANSIENT FALLBACK
# Every bench of the configuration with a deck runs post.tcl under its own name, and its post
# refuses a run whose log shows the fallback. The compensation bench checks its own runs.

proc configured_benches {} {
    set channel [open [file join $::root signoff kholdo.toml] r]
    set lines [split [read $channel] \n]
    close $channel
    set benches {}
    set entry {}
    set inside 0
    foreach line [concat $lines {{[end]}}] {
        if {[string match {\[*} $line]} {
            if {$inside} { lappend benches $entry }
            set inside [expr {[string trim $line] eq {[[bench]]}}]
            set entry {}
        } elseif {$inside && [regexp {^(\w+)\s*=\s*"([^"]*)"} $line -> key value]} {
            dict set entry $key $value
        }
    }
    return $benches
}

test fallback-1 {every deck bench has a post of post.tcl under its own name} -body {
    set wrong {}
    set count 0
    foreach entry [configured_benches] {
        if {[dict exists $entry command]} continue
        incr count
        set name [dict get $entry name]
        if {![dict exists $entry post] || [dict get $entry post] ne "tclsh benches/post.tcl $name"} {
            lappend wrong $name
        }
    }
    # counted a second way, from the deck lines alone, so that an entry the reader misses cannot pass
    set channel [open [file join $::root signoff kholdo.toml] r]
    set decks [regexp -all -line {^deck\s*=} [read $channel]]
    close $channel
    list [expr {$count == $decks}] [expr {$count > 0}] $wrong
} -result {1 1 {}}

test fallback-2 {every deck bench refuses a run from the transient fallback} -body {
    set accepted {}
    foreach entry [configured_benches] {
        if {[dict exists $entry command]} continue
        set name [dict get $entry name]
        set output [post [run_folder fallback_$name [dict create run.log $fallback_log]] $name]
        if {![string match "*$name: measure: the operating point came from ngspice's transient fallback*" $output]} {
            lappend accepted $name
        }
    }
    set accepted
} -result {}

test fallback-3 {the same noise run with the fallback in its log is refused} -body {
    figure_of [post [noise_run noise_fallback 1.2 $fallback_log] noise] vout_uvrms
} -result {no vout_uvrms}

test fallback-4 {a bench that prints its own figures passes a normal log and fails a missing one} -body {
    set dir [run_folder cosim_normal [dict create run.log $normal_log]]
    set ::env(SIGNOFF_DIR) $dir
    set normal [catch {exec tclsh [file join $::root benches post.tcl] register_cosim 2>@1}]
    file delete [file join $dir run.log]
    set missing [catch {exec tclsh [file join $::root benches post.tcl] register_cosim 2>@1} output]
    list $normal $missing [string match "*no simulator log*" $output]
} -result {0 1 1}

# FRAME
# Every regulator deck instantiates xdut, includes the frame right after it, and leaves the
# frame's fixed elements and the levels above the leaves to the frame.

test frame-1 {every regulator deck stands on the frame} -body {
    set wrong {}
    foreach path [lsort [glob [file join $::root benches *.sp]]] {
        set channel [open $path r]
        set text [read $channel]
        close $channel
        if {![regexp -line {^xdut .* kholdo(_metered)?$} $text]} continue
        if {![regexp -line {^xdut .* kholdo(_metered)?\n\.include \$ROOT/benches/frame\.inc$} $text]
            || [regexp -line {^\.include .*/spice/} $text]
            || [regexp -line {^(rsupply|vreference|rreference|ren|rmeter|xload|\.nodeset) } $text]} {
            lappend wrong [file tail $path]
        }
    }
    set wrong
} -result {}

test post-1 {an unknown bench fails} -body {
    post [temporaryDirectory] nobench
} -match glob -result {*unknown bench*}

foreach dir [concat {good low down missing overshoot atest pass_good pass_on pass_swing pass_high pass_stored pass_en_low
        pass_peaks pass_return guard_good guard_peak guard_edge guard_off guard_garbled unpowered_good unpowered_ramp
        unpowered_short} $run_folders] {
    file delete -force [file join [temporaryDirectory] $dir]
}
cleanupTests
