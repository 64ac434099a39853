package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc near {a b tolerance} {
    expr {abs($a - $b) <= $tolerance}
}

# Loop gain A0 / ((1 + s/p1)(1 + s/p2)) on a log grid, as {frequency {re im}}.
proc two_pole_gain {a0 p1 p2} {
    set gain {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** (1 + $k * 0.02)}]
        set denominator [measure::cmul [list 1.0 [expr {$f / $p1}]] [list 1.0 [expr {$f / $p2}]]]
        lappend gain [list $f [measure::cdiv [list $a0 0.0] $denominator]]
    }
    return $gain
}

# Closed form: |T| = 1 solved for f, then 180 minus both pole angles.
proc two_pole_margin {a0 p1 p2} {
    set low 10.0
    set high 1e9
    for {set i 0} {$i < 200} {incr i} {
        set f [expr {sqrt($low * $high)}]
        set magnitude [expr {$a0 / sqrt((1 + ($f / $p1) ** 2) * (1 + ($f / $p2) ** 2))}]
        if {$magnitude > 1} { set low $f } else { set high $f }
    }
    list $f [expr {180 - (atan($f / $p1) + atan($f / $p2)) * 180 / acos(-1)}]
}

# Loop gain A0 prod(1 + s/z) / prod(1 + s/p) on the same grid.
proc rational_gain {a0 zeros poles} {
    set gain {}
    for {set k 0} {$k <= 400} {incr k} {
        set f [expr {10 ** (1 + $k * 0.02)}]
        set value [list $a0 0.0]
        foreach z $zeros { set value [measure::cmul $value [list 1.0 [expr {$f / $z}]]] }
        foreach p $poles { set value [measure::cdiv $value [list 1.0 [expr {$f / $p}]]] }
        lappend gain [list $f $value]
    }
    return $gain
}

# Closed form of the same loop: every frequency where |T| = 1, by bisection between the points of a
# fine scan, with the margin 180 plus the sum of the zero angles less the pole angles.
proc rational_crossings {a0 zeros poles} {
    set magnitude [list apply {{a0 zeros poles f} {
        set m $a0
        foreach z $zeros { set m [expr {$m * hypot(1, $f / $z)}] }
        foreach p $poles { set m [expr {$m / hypot(1, $f / $p)}] }
        expr {$m > 1.0}
    }} $a0 $zeros $poles]
    set crossings {}
    set previous {}
    for {set k 0} {$k <= 8000} {incr k} {
        set f [expr {10 ** (1 + $k * 0.001)}]
        set above [{*}$magnitude $f]
        if {$previous ne {} && $above != [lindex $previous 1]} {
            set low [lindex $previous 0]
            set high $f
            for {set i 0} {$i < 60} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {[{*}$magnitude $middle] == [lindex $previous 1]} { set low $middle } else { set high $middle }
            }
            set angle 0.0
            foreach z $zeros { set angle [expr {$angle + atan($low / $z)}] }
            foreach p $poles { set angle [expr {$angle - atan($low / $p)}] }
            lappend crossings [list $low [expr {180 + $angle * 180 / acos(-1)}]]
        }
        set previous [list $f $above]
    }
    return $crossings
}

# TABLES

test read_table-1 {reads a wrdata table with its header} -body {
    set path [write_file good.txt " frequency v(a) v(a)\n 1.0e3 0.5 -0.1\n 1.0e4 0.25 -0.2\n"]
    measure::read_table $path 3
} -result {{1.0e3 0.5 -0.1} {1.0e4 0.25 -0.2}}

test read_table-2 {a missing table fails} -body {
    measure::read_table [file join [temporaryDirectory] absent.txt] 3
} -returnCodes error -match glob -result {measure: no table *}

test read_table-3 {a garbled line fails} -body {
    measure::read_table [write_file garbled.txt "x y y\n1 2 3\n2 oops 4\n"] 3
} -returnCodes error -match glob -result {*not a number "oops"}

test read_table-4 {a short line fails} -body {
    measure::read_table [write_file short.txt "x y y\n1 2 3\n2 4\n"] 3
} -returnCodes error -match glob -result {*expected 3 columns, found 2*}

test read_table-5 {a first column that decreases fails} -body {
    measure::read_table [write_file order.txt "1 2\n2 3\n1.5 4\n"] 2
} -returnCodes error -match glob -result {*decreases at 1.5}

test read_table-6 {a repeated time point keeps its first row} -body {
    measure::read_table [write_file repeat.txt "time v(vout)\n1e-6 1.1\n2e-6 1.2\n2e-6 1.25\n3e-6 1.3\n"] 2
} -result {{1e-6 1.1} {2e-6 1.2} {3e-6 1.3}}

test read_table-7 {a table of one repeated time point has fewer than two rows and fails} -body {
    measure::read_table [write_file single.txt "1 2\n1 3\n"] 2
} -returnCodes error -match glob -result {*fewer than two rows*}

# COMPLEX ARITHMETIC

test complex-1 {sum, product, quotient, magnitude and angle of known values} -body {
    list [measure::cadd {1.5 -2.0} {0.5 4.0}] [measure::cmul {1.0 2.0} {3.0 4.0}] \
        [measure::cdiv {-5.0 10.0} {3.0 4.0}] [measure::cabs {3.0 -4.0}] \
        [near [measure::carg {0.0 -2.0}] [expr {-acos(-1.0) / 2}] 1e-12] \
        [near [measure::carg {-1.0 1e-300}] [expr {acos(-1.0)}] 1e-12]
} -result {{2.0 2.0} {-5.0 10.0} {1.0 2.0} 5.0 1 1}

test complex-2 {difference and quotient in both orders} -body {
    list [measure::csub {5.0 1.0} {2.0 3.0}] [measure::csub {2.0 3.0} {5.0 1.0}] \
        [measure::cdiv {2.0 0.0} {0.0 1.0}] [measure::cdiv {0.0 1.0} {2.0 0.0}]
} -result {{3.0 -2.0} {-3.0 2.0} {0.0 -2.0} {0.0 0.5}}

test complex-3 {a zero divisor and a number without its imaginary part fail} -body {
    list [catch {measure::cdiv {1.0 2.0} {0.0 0.0}}] [catch {measure::cadd {1.0} {2.0 3.0}}] \
        [catch {measure::cmul {1.0 2.0} {3.0}}] [catch {measure::cabs {x 1.0}}]
} -result {1 1 1 1}

# LOOP GAIN

test tian-1 {the two probe runs give the loaded return ratio -H/(1 + Z Y)} -body {
    set h {-37.3 2.0}
    set z {1.7 -0.4}
    set y {0.33 0.2}
    set zy [measure::cmul $z $y]
    set hzy [measure::csub $h $zy]
    # run 1: vy = vx + 1 and vx = (H - ZY) vy; run 2: vx = Z / (1 - H + ZY), ip = Y vx
    set vy [measure::cdiv {1.0 0.0} [measure::csub {1.0 0.0} $hzy]]
    set vx [measure::csub $vy {1.0 0.0}]
    set ip [measure::cmul $y [measure::cdiv $z [measure::csub {1.0 0.0} $hzy]]]
    set measured [measure::tian $vx $ip]
    set expected [measure::cdiv [measure::cmul {-1.0 0.0} $h] [measure::cadd {1.0 0.0} $zy]]
    expr {[measure::cabs [measure::csub $measured $expected]] < 1e-9}
} -result 1

test margins-1 {a two-pole loop gives its textbook margin and crossover} -body {
    lassign [two_pole_margin 1000.0 1e3 1e6] ugf pm
    set gain [two_pole_gain 1000.0 1e3 1e6]
    set result [measure::margins $gain]
    list [near [dict get $result phase_margin_deg] $pm 0.2] [near [dict get $result ugf_hz] $ugf [expr {0.005 * $ugf}]] \
        [llength [dict get $result crossings]] [near [measure::gain_db_at $gain 10.0] 60.0 0.01]
} -result {1 1 1 1}

test margins-2 {twice the gain moves the margin by more than the tolerance} -body {
    set single [dict get [measure::margins [two_pole_gain 1000.0 1e3 1e6]] phase_margin_deg]
    set double [dict get [measure::margins [two_pole_gain 2000.0 1e3 1e6]] phase_margin_deg]
    expr {$single - $double > 5}
} -result 1

test margins-3 {a loop gain of the wrong sign fails} -body {
    set gain {}
    foreach point [two_pole_gain 1000.0 1e3 1e6] {
        lappend gain [list [lindex $point 0] [measure::cmul {-1.0 0.0} [lindex $point 1]]]
    }
    measure::margins $gain
} -returnCodes error -match glob -result {*not positive*}

test margins-4 {a loop gain that never crosses one fails} -body {
    measure::margins [lrange [two_pole_gain 1000.0 1e3 1e6] 0 50]
} -returnCodes error -match glob -result {*never falls through one}

# Falls through one near 108 kHz, rises again near 1.5 MHz over a double zero, and falls for good
# near 61 MHz over a double pole, where the margin is the worst of the three.
set worst_last {1000.0 {400e3 400e3} {100 10e6 10e6}}

# Three zeros and an extra pole below the first crossover: the first crossing is the worst.
set worst_first {1000.0 {150e3 200e3 300e3} {100 50e3 10e6 10e6}}

proc margins_against_closed_form {loop} {
    set expected [rational_crossings {*}$loop]
    set result [measure::margins [rational_gain {*}$loop]]
    set worst [lindex [lsort -real -index 1 $expected] 0 1]
    set last [lindex $expected end 0]
    set found [dict get $result crossings]
    set matched [expr {[llength $found] == [llength $expected]}]
    foreach crossing $found reference $expected {
        if {![near [lindex $crossing 0] [lindex $reference 0] [expr {0.005 * [lindex $reference 0]}]] ||
            ![near [lindex $crossing 1] [lindex $reference 1] 0.2]} {
            set matched 0
        }
    }
    list [llength $expected] $matched [near [dict get $result ugf_hz] $last [expr {0.005 * $last}]] \
        [near [dict get $result phase_margin_deg] $worst 0.2]
}

test margins-5 {three crossings: the last is the crossover, the worst of all the margin} -body {
    margins_against_closed_form $worst_last
} -result {3 1 1 1}

test margins-6 {three crossings with the worst margin first, for the other order} -body {
    margins_against_closed_form $worst_first
} -result {3 1 1 1}

test margins-7 {the worst margin is at the last crossing in one loop and at the first in the other} -body {
    set margins {}
    foreach loop [list $worst_last $worst_first] {
        set crossings [rational_crossings {*}$loop]
        lappend margins [expr {[lindex $crossings end 1] < [lindex $crossings 0 1]}]
    }
    set margins
} -result {1 0}

test margins-8 {a loop gain still above one at the last frequency fails} -body {
    set gain [rational_gain {*}$worst_last]
    measure::margins [lrange $gain 0 300]
} -returnCodes error -match glob -result {*still above one at the last frequency}

test peaking-1 {a bare capacitor reads one, and the largest of unequal values wins in either order} -body {
    set c 100e-12
    set pi [expr {acos(-1)}]
    set rows {}
    foreach f {1e3 1e4 1e5 1e6} scale {1.0 1.5 1.2 1.0} {
        lappend rows [list $f [expr {$scale / (2 * $pi * $f * $c)}] 0.0]
    }
    set reversed {}
    foreach row $rows scale {1.0 1.2 1.5 1.0} {
        lassign $row f
        lappend reversed [list $f [expr {$scale / (2 * $pi * $f * $c)}] 0.0]
    }
    list [format %.6f [measure::peaking $rows $c 1e3 1e6]] [format %.6f [measure::peaking $reversed $c 1e3 1e6]] [format %.6f [measure::peaking $rows $c 1e5 1e6]]
} -result {1.500000 1.500000 1.200000}

test db_at-1 {interpolates on log frequency} -body {
    format %.3f [measure::db_at {{1e3 0.1 0.0} {1e5 0.001 0.0}} 1e4]
} -result -40.000

test db_at-2 {a frequency outside the table fails} -body {
    measure::db_at {{1e3 0.1 0.0} {1e5 0.001 0.0}} 1e6
} -returnCodes error -match glob -result {*outside the table}

test db_at-3 {a frequency below the table fails rather than being extrapolated} -body {
    measure::db_at {{1e3 0.1 0.0} {1e5 0.001 0.0}} 1e2
} -returnCodes error -match glob -result {*outside the table}

# WAVEFORMS

test average-1 {trapezoid average over uneven steps} -body {
    measure::average {{0 0.0} {1 1.0} {3 1.0} {4 0.0}} 0 4
} -result 0.75

test extremes-1 {minimum and maximum inside a window} -body {
    set wave {{0 1.2} {1 1.1} {2 0.9} {3 1.3} {4 1.2}}
    list [measure::minimum $wave 0 4] [measure::maximum $wave 0 4] [measure::minimum $wave 2.5 4] [measure::value_at $wave 2.5]
} -result {0.9 1.3 1.2 1.1}

test drop-1 {fall from the value at the start of the window to its lowest point} -body {
    set wave {{0 1.2} {1 1.2} {2 1.1} {3 0.95} {4 1.25} {5 1.2}}
    list [measure::drop $wave 1 5] [measure::drop $wave 3 5]
} -result {0.25 0.0}

test drop-2 {a waveform that only rises gives no fall, and a dip before the window is not counted} -body {
    set wave {{0 0.9} {1 1.0} {2 1.1} {3 1.2}}
    measure::drop $wave 1 3
} -result 0.0

test drop-3 {a window outside the record fails} -body {
    measure::drop {{0 1.2} {1 1.1}} 0 2
} -returnCodes error -match glob -result {*not inside the waveform*}

test window-1 {a window outside the record fails} -body {
    measure::maximum {{0 1.0} {1 1.0}} 0 2
} -returnCodes error -match glob -result {*not inside the waveform*}

# Output rising as 1.2 (1 - exp(-t/tau)) from t = 5 us: within 1% after tau ln(100).
proc exponential {tau stop {final 1.2}} {
    set wave {}
    for {set k 0} {$k <= 4000} {incr k} {
        set t [expr {$k * $stop / 4000.0}]
        set v [expr {$t < 5e-6 ? 0.0 : $final * (1 - exp(-($t - 5e-6) / $tau))}]
        lappend wave [list $t $v]
    }
    return $wave
}

test settling-1 {an exponential settles in tau ln 100} -body {
    set time [measure::settling [exponential 2e-6 60e-6] 5e-6 1.2 0.02 0.01 10e-6]
    near $time [expr {2e-6 * log(100)}] 0.05e-6
} -result 1

test settling-2 {twice the time constant doubles the figure} -body {
    set time [measure::settling [exponential 4e-6 80e-6] 5e-6 1.2 0.02 0.01 10e-6]
    near $time [expr {4e-6 * log(100)}] 0.05e-6
} -result 1

test settling-3 {an output at rest at the wrong level is refused} -body {
    measure::settling [exponential 2e-6 60e-6 1.0] 5e-6 1.2 0.02 0.01 10e-6
} -returnCodes error -match glob -result {*not within 2.0% of 1.2}

test settling-4 {an output still moving at the end is refused} -body {
    measure::settling [exponential 20e-6 60e-6] 5e-6 1.2 0.5 0.01 10e-6
} -returnCodes error -match glob -result {*moves by*}

# STEP RESPONSE

# Unit second-order step of damping zeta and 1 MHz natural frequency, scaled by change from level
# 0.6 at 1 us, sampled every 10 ns to 20 us. Its excursions past the final value are
# exp(-k pi zeta / sqrt(1 - zeta^2)): 37.2, 13.9 and 5.2% at zeta 0.3, and 16.3 and 2.7% at 0.5.
proc second_order {zeta change} {
    set wn [expr {2 * acos(-1) * 1e6}]
    set wd [expr {$wn * sqrt(1 - $zeta ** 2)}]
    set wave {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        set y 0.0
        if {$t > 1e-6} {
            set s [expr {$t - 1e-6}]
            set y [expr {1 - exp(-$zeta * $wn * $s) / sqrt(1 - $zeta ** 2) * sin($wd * $s + acos($zeta))}]
        }
        lappend wave [list $t [expr {0.6 + $change * $y}]]
    }
    return $wave
}

proc first_peak {zeta} {
    expr {100 * exp(-acos(-1) * $zeta / sqrt(1 - $zeta ** 2))}
}

test step_response-1 {a rising step at damping 0.3 overshoots by its closed form and rings in two lobes} -body {
    set response [measure::step_response [second_order 0.3 0.02] 1e-6 20e-6 2e-6]
    list [near [dict get $response overshoot_pct] [first_peak 0.3] 0.1] [dict get $response lobes] \
        [near [dict get $response change] 0.02 1e-6]
} -result {1 2 1}

test step_response-2 {the same step falling gives the same overshoot and lobes} -body {
    set response [measure::step_response [second_order 0.3 -0.02] 1e-6 20e-6 2e-6]
    list [near [dict get $response overshoot_pct] [first_peak 0.3] 0.1] [dict get $response lobes] \
        [near [dict get $response change] -0.02 1e-6]
} -result {1 2 1}

test step_response-3 {at damping 0.5 the overshoot is 16.3% in one lobe} -body {
    set response [measure::step_response [second_order 0.5 -0.02] 1e-6 20e-6 2e-6]
    list [format %.1f [dict get $response overshoot_pct]] [dict get $response lobes]
} -result {16.3 1}

test step_response-4 {an exponential never passes its final value} -body {
    set wave {}
    for {set k 0} {$k <= 2000} {incr k} {
        set t [expr {$k * 10e-9}]
        lappend wave [list $t [expr {$t < 1e-6 ? 0.6 : 0.6 - 0.02 * (1 - exp(-($t - 1e-6) / 0.5e-6))}]]
    }
    set response [measure::step_response $wave 1e-6 20e-6 2e-6]
    list [dict get $response overshoot_pct] [dict get $response lobes]
} -result {0.0 0}

test step_response-5 {a waveform with no step fails} -body {
    measure::step_response [second_order 0.3 0.0] 1e-6 20e-6 2e-6
} -returnCodes error -match glob -result {*no change*}

test step_response-6 {a response still ringing at the end fails} -body {
    measure::step_response [second_order 0.02 0.02] 1e-6 20e-6 2e-6
} -returnCodes error -match glob -result {*still moves*}

test step_response-7 {a window outside the record fails} -body {
    measure::step_response [second_order 0.3 0.02] 1e-6 30e-6 2e-6
} -returnCodes error -match glob -result {*not inside the waveform*}

test noise-1 {white density integrates to density times the root of the band} -body {
    set spectrum {}
    for {set k 0} {$k <= 160} {incr k} {
        lappend spectrum [list [expr {10 ** (1 + $k * 0.025)}] 100e-9]
    }
    format %.4e [measure::integrated_noise $spectrum 10 100e3]
} -result [format %.4e [expr {100e-9 * sqrt(100e3 - 10)}]]

test noise-2 {a spectrum that misses the band fails} -body {
    measure::integrated_noise {{100 1e-7} {1000 1e-7}} 10 100e3
} -returnCodes error -match glob -result {*does not cover*}

# CURRENT BY BLOCK
# Meters as the quiescent bench reads them: 0.7 leaves the pass device through its sense pin, so
# the pass device gives 49.3 to vout and the limit counts 0.7 plus its own 0.01. Input 88.0.

set meters {pass 50.0 sense -0.7 core 32.5 bias 4.2 lockout 1.0 limit 0.01 rest 0.29}

test block_currents-1 {the sense finger moves from the pass device to the limit} -body {
    dict map {name value} [measure::block_currents $meters 88.0 0.01] { format %.2f $value }
} -result {pass_device 49.30 core 32.50 bias 4.20 lockout 1.00 sense_and_limit 0.71 rest 0.29}

test block_currents-2 {a core twice as large no longer adds up to the input} -body {
    measure::block_currents [dict replace $meters core 65.0] 88.0 0.01
} -returnCodes error -match glob -result {*the blocks draw 120.5 and the input 88.0*}

test block_currents-3 {an input under and over the blocks' sum by more than the tolerance fails both ways} -body {
    list [catch {measure::block_currents $meters 87.98 0.01}] [catch {measure::block_currents $meters 88.02 0.01}] \
        [catch {measure::block_currents $meters 87.995 0.01}] [catch {measure::block_currents $meters 88.005 0.01}]
} -result {1 1 0 0}

test block_currents-4 {a sense meter that reads the wrong way is refused, though the sum holds} -body {
    measure::block_currents [dict replace $meters sense 0.7 pass 48.6] 88.0 0.01
} -returnCodes error -match glob -result {*sense pin takes in 0.7*}

test block_currents-5 {a missing meter fails} -body {
    measure::block_currents [dict remove $meters lockout] 87.0 0.01
} -returnCodes error -result {measure: no meter lockout}

# SIMULATOR OUTPUT

# ngspice's own log of an operating point that it found only by the transient fallback, and of the
# same deck with its normal methods.
proc ngspice_log {name {fallback 1}} {
    set deck [measure::read_file [file join [testsDirectory] cases transient_fallback.sp] deck]
    if {!$fallback} {
        regsub -line {^\.option .*$} $deck {} deck
    }
    set path [write_file $name.sp $deck]
    catch {exec ngspice -b $path 2>@1} log
    return $log
}

test refuse_transient_op-1 {the log of a transient fallback is refused, and the normal log is not} -body {
    set refused [catch {measure::refuse_transient_op [ngspice_log fallback]} message]
    list $refused [string match "*transient fallback (Note: Transient op started)" $message] \
        [catch {measure::refuse_transient_op [ngspice_log normal 0]}]
} -result {1 1 0}

test printed_value-1 {reads one value of ngspice's print} -body {
    measure::printed_value [write_file printed.txt "v(vout) = 1.1999931363e+00\nv(tap) = 6.0e-01\n"] v(tap)
} -result 0.6

test printed_value-2 {a value that is not printed fails} -body {
    measure::printed_value [write_file printed2.txt "v(tap) = 6.0e-01\n"] v(vout)
} -returnCodes error -match glob -result {*prints no v(vout)}

test printed_value-3 {a garbled value fails} -body {
    measure::printed_value [write_file printed3.txt "v(vout) = nan\n"] v(vout)
} -returnCodes error -match glob -result {*not a number "nan"}

# DECK PARAMETERS

test deck_param-1 {the last .param of a name wins and suffixes scale} -body {
    set deck [write_file run.sp "* title\n.param iload=5m step_start=20u\nr1 a 0 1k\n.param iload=1e-4\n"]
    list [format %.6g [measure::deck_param $deck iload]] [format %.6g [measure::deck_param $deck step_start]]
} -result {0.0001 2e-05}

test deck_param-2 {a missing parameter fails} -body {
    measure::deck_param [write_file run2.sp "* title\n.param iload=5m\n"] ramp
} -returnCodes error -match glob -result {*sets no .param ramp}

test deck_param-3 {an expression is not taken as a number} -body {
    measure::deck_param [write_file run3.sp "* title\n.param start={a+b}\n"] start
} -returnCodes error -match glob -result {*not a number*}

# NUMBERS

proc read_number {value args} {
    if {[catch {measure::spice_number $value {*}$args} result]} {
        if {$result eq "measure: not a number \"$value\""} {
            return refused
        }
        return "unexpected: $result"
    }
    format %.6g $result
}

proc numbers {values args} {
    lmap value $values {read_number $value {*}$args}
}

test spice_number-1 {scales, and a leading zero that is not octal} -body {
    numbers {5m 20u 2.2meg 2Meg 2MEG 1.5k -3p 4n 7f 2g 1t .5 5. +1e-3k 010 08 1e2}
} -result {0.005 2e-05 2.2e+06 2e+06 2e+06 1500 -3e-12 4e-09 7e-15 2e+09 1e+12 0.5 5 1 10 8 100}

test spice_number-2 {unit letters after the scale, as SPICE reads them} -body {
    numbers {5mA 10uF 1.2V 1kohm 2megHz 3s}
} -result {0.005 1e-05 1.2 1000 2e+06 3}

test spice_number-3 {upper-case M, mil, other upper-case scales, atto and broken numbers are refused} -body {
    numbers {2M 2Mohm 2mil 2mEg 2K 2F 2a 1e 1e+ nan inf 0x10 --1 {} {1 k} {a+b} .}
} -result {refused refused refused refused refused refused refused refused refused refused refused refused refused refused refused refused refused}

test spice_number-4 {with -nounits a scale is read and a unit letter refused} -body {
    numbers {5m 2.2meg 5mA 1.2V 3x} -nounits
} -result {0.005 2.2e+06 refused refused refused}

test spice_number-5 {an overflowing number and an unknown option fail} -body {
    list [catch {measure::spice_number 1e400} message] $message [catch {measure::spice_number 1 -units}]
} -result {1 {measure: out of range "1e400"} 1}

cleanupTests
