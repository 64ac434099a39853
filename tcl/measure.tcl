# Figures of the KHOLDO benches, measured from the tables that the decks write with wrdata

package require math::complexnumbers

namespace eval measure {
    namespace export *
}

# TABLES

# Reads a wrdata table (wr_singlescale, wr_vecnames) with an exact number of columns.
proc measure::read_table {path columns} {
    set text [read_file $path table]
    set rows {}
    set header 1
    set number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {$header} {
            set header 0
            if {![regexp {^[-+]?[0-9.]} $line]} continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $columns} {
            error "measure: $path: expected $columns columns, found [llength $fields] in \"$line\""
        }
        foreach field $fields {
            if {![regexp $number $field]} {
                error "measure: $path: not a number \"$field\""
            }
        }
        lappend rows $fields
    }
    # ngspice can write a breakpoint twice with the same time, and the first of the two rows is kept
    set previous -Inf
    set kept {}
    foreach row $rows {
        set x [lindex $row 0]
        if {$x == $previous} continue
        if {$x < $previous} {
            error "measure: $path: the first column decreases at $x"
        }
        lappend kept $row
        set previous $x
    }
    if {[llength $kept] < 2} {
        error "measure: $path: fewer than two rows"
    }
    return $kept
}

# COMPLEX ARITHMETIC
# A complex number is a list {re im}, as in tcllib's math::complexnumbers. Give its parts as
# doubles, because tcllib's quotient of two integer lists is an integer division.

foreach {short long} {cadd + csub - cmul * cdiv / cabs mod carg arg} {
    interp alias {} ::measure::$short {} ::math::complexnumbers::$long
}

# LOOP GAIN

# Tian's two-run probe: run 1 drives the series source (1 V), run 2 the shunt current (1 A) into the
# driving side. vx is the driving-side voltage of run 1, ip the probe current towards the input in run 2.
proc measure::tian {vx ip} {
    set one {1.0 0.0}
    set two {2.0 0.0}
    set tv [cdiv [cmul {-1.0 0.0} $vx] [cadd $vx $one]]
    set ti [cdiv [csub $one $ip] $ip]
    cdiv [csub [cmul $tv $ti] $one] [cadd [cadd $tv $ti] $two]
}

# Loop gain from the two probe tables: a list of {frequency {re im}}.
proc measure::loop_gain {voltage_table current_table} {
    if {[llength $voltage_table] != [llength $current_table]} {
        error "measure: the probe runs have different frequency lists"
    }
    set gain {}
    foreach vrow $voltage_table irow $current_table {
        lassign $vrow frequency vre vim
        if {abs([lindex $irow 0] - $frequency) > 1e-9 * $frequency} {
            error "measure: the probe runs differ in frequency at $frequency"
        }
        lappend gain [list $frequency [tian [list $vre $vim] [lrange $irow 1 2]]]
    }
    return $gain
}

# Gain in dB and phase in degrees of a loop gain, the phase unwrapped from the first frequency: a
# list of {frequency db degrees}.
proc measure::bode {gain} {
    set pi [expr {acos(-1.0)}]
    set rows {}
    set previous {}
    foreach point $gain {
        lassign $point frequency value
        set magnitude [cabs $value]
        if {$magnitude == 0} {
            error "measure: loop gain is zero at $frequency Hz"
        }
        set phase [carg $value]
        if {$previous ne {}} {
            while {$phase - $previous > $pi} { set phase [expr {$phase - 2 * $pi}] }
            while {$phase - $previous < -$pi} { set phase [expr {$phase + 2 * $pi}] }
        }
        set previous $phase
        lappend rows [list $frequency [expr {20 * log10($magnitude)}] [expr {$phase * 180 / $pi}]]
    }
    return $rows
}

# Unity-gain frequency and phase margin of a loop gain that is above one and positive at its first
# frequency and below one at its last. Every crossing of |T| through one counts, rising or falling:
# the unity-gain frequency is the last crossing, and the phase margin is the smallest over all of
# them. A crossing is interpolated linearly in log f on the gain in dB and on the phase.
proc measure::margins {gain} {
    set rows [bode $gain]
    lassign [lindex $rows 0] -> gain0 phase0
    if {abs($phase0) > 90} {
        error "measure: loop gain is not positive at the first frequency (phase $phase0 degrees)"
    }
    if {$gain0 <= 0.0} {
        error "measure: loop gain is below one at the first frequency"
    }

    set crossings {}
    set previous {}
    foreach row $rows {
        if {$previous ne {}} {
            lassign $previous f0 m0 p0
            lassign $row f1 m1 p1
            if {($m0 > 0.0) != ($m1 > 0.0)} {
                set share [expr {$m0 / ($m0 - $m1)}]
                set frequency [expr {10 ** (log10($f0) + $share * (log10($f1) - log10($f0)))}]
                set phase [expr {$p0 + $share * ($p1 - $p0)}]
                lappend crossings [list $frequency [expr {180.0 + $phase}]]
            }
        }
        set previous $row
    }
    if {$crossings eq {}} {
        error "measure: loop gain never falls through one"
    }
    if {[lindex $rows end 1] > 0.0} {
        error "measure: loop gain is still above one at the last frequency"
    }
    dict create ugf_hz [lindex $crossings end 0] \
        phase_margin_deg [tcl::mathfunc::min {*}[lmap crossing $crossings {lindex $crossing 1}]] \
        crossings $crossings
}

# Loop gain in dB at one frequency.
proc measure::gain_db_at {gain frequency} {
    set table {}
    foreach point $gain {
        lassign $point f value
        lappend table [list $f {*}$value]
    }
    db_at $table $frequency
}

# Largest |Z| 2 pi f C between two frequencies, for a table of {frequency re im} of the output
# voltage with a 1 A drive.
proc measure::peaking {table capacitance from to} {
    set pi [expr {acos(-1.0)}]
    set peak {}
    foreach row $table {
        lassign $row frequency re im
        if {$frequency < $from || $frequency > $to} continue
        set value [expr {hypot($re, $im) * 2 * $pi * $frequency * $capacitance}]
        if {$peak eq {} || $value > $peak} { set peak $value }
    }
    if {$peak eq {}} {
        error "measure: no frequency between $from and $to"
    }
    return $peak
}

# Magnitude in dB of a {frequency re im} table at one frequency, interpolated on log frequency.
proc measure::db_at {table frequency} {
    set previous {}
    foreach row $table {
        lassign $row f re im
        set level [expr {20.0 * log10(hypot($re, $im))}]
        if {abs($f - $frequency) <= 1e-9 * $frequency} { return $level }
        if {$f > $frequency} {
            if {$previous eq {}} break
            lassign $previous f0 l0
            set share [expr {(log10($frequency) - log10($f0)) / (log10($f) - log10($f0))}]
            return [expr {$l0 + $share * ($level - $l0)}]
        }
        set previous [list $f $level]
    }
    error "measure: $frequency Hz lies outside the table"
}

# WAVEFORMS
# A waveform is a table of {time value}.

proc measure::value_at {table time} {
    set previous {}
    foreach row $table {
        lassign $row t v
        if {$t == $time} { return $v }
        if {$previous ne {} && $t > $time} {
            lassign $previous t0 v0
            return [expr {$v0 + ($v - $v0) * ($time - $t0) / ($t - $t0)}]
        }
        set previous [list $t $v]
    }
    error "measure: $time s lies outside the waveform"
}

proc measure::window {table from to} {
    set first [lindex $table 0 0]
    set last [lindex $table end 0]
    if {$from < $first || $to > $last || $from >= $to} {
        error "measure: window $from to $to s is not inside the waveform ($first to $last s)"
    }
    set points {}
    foreach row $table {
        lassign $row t v
        if {$t >= $from && $t <= $to} { lappend points [list $t $v] }
    }
    if {[llength $points] < 2} {
        error "measure: fewer than two points between $from and $to s"
    }
    return $points
}

proc measure::minimum {table from to} {
    set low {}
    foreach point [window $table $from $to] {
        set v [lindex $point 1]
        if {$low eq {} || $v < $low} { set low $v }
    }
    return $low
}

# Fall of a waveform from its value at from to its lowest up to to.
proc measure::drop {table from to} {
    expr {[value_at $table $from] - [minimum $table $from $to]}
}

proc measure::maximum {table from to} {
    set high {}
    foreach point [window $table $from $to] {
        set v [lindex $point 1]
        if {$high eq {} || $v > $high} { set high $v }
    }
    return $high
}

# Time average by the trapezoid rule, since the simulator's steps are uneven.
proc measure::average {table from to} {
    set points [window $table $from $to]
    set area 0.0
    set previous {}
    foreach point $points {
        if {$previous ne {}} {
            lassign $previous t0 v0
            lassign $point t1 v1
            set area [expr {$area + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous $point
    }
    expr {$area / ([lindex $points end 0] - [lindex $points 0 0])}
}

# Time from start until the waveform last leaves a band of tolerance (a share) around its final
# value. The final value is the average of the last stretch of the record, which must lie within
# accuracy (a share) of the target and be flat within tolerance / 4, otherwise the output came to
# rest at the wrong level or never came to rest, and the figure is refused.
proc measure::settling {table start target accuracy tolerance flat_window} {
    set end [lindex $table end 0]
    set final [average $table [expr {$end - $flat_window}] $end]
    if {abs($final - $target) > $accuracy * abs($target)} {
        error "measure: the output rests at $final, not within [expr {100 * $accuracy}]% of $target"
    }
    set spread [expr {[maximum $table [expr {$end - $flat_window}] $end] - [minimum $table [expr {$end - $flat_window}] $end]}]
    if {$spread > 0.25 * $tolerance * abs($final)} {
        error "measure: the output moves by $spread over the last $flat_window s"
    }
    set band [expr {$tolerance * abs($final)}]
    set last_out {}
    set previous {}
    foreach row $table {
        lassign $row t v
        if {$t < $start} { set previous $row; continue }
        if {abs($v - $final) > $band} {
            set last_out $t
        }
        set previous $row
    }
    if {$last_out eq {}} {
        return 0.0
    }
    expr {$last_out - $start}
}

# Response to a step that starts at start, judged up to end. The change runs from the value at start
# to the final value, the average over the last settle_window before end, which must be flat within
# a tenth of the change. The overshoot is the largest excursion past the final value in percent of
# the change, and zero for a response that never passes it. After the response first reaches its
# final value, every excursion between two crossings of it that goes further than a tenth of the
# change is a lobe.
proc measure::step_response {table start end settle_window} {
    set initial [value_at $table $start]
    set final [average $table [expr {$end - $settle_window}] $end]
    set change [expr {$final - $initial}]
    if {abs($change) <= 1e-9 * abs($initial)} {
        error "measure: no change between $start and $end s"
    }
    set spread [expr {[maximum $table [expr {$end - $settle_window}] $end] - [minimum $table [expr {$end - $settle_window}] $end]}]
    if {$spread > 0.1 * abs($change)} {
        error "measure: the response still moves by $spread over the last $settle_window s, against a change of $change"
    }

    set overshoot 0.0
    set lobes 0
    set reached 0
    set side 0
    set peak 0.0
    foreach point [window $table $start $end] {
        set excursion [expr {([lindex $point 1] - $final) / $change}]
        set overshoot [expr {max($overshoot, $excursion)}]
        if {!$reached} {
            if {$excursion >= 0.0} {
                set reached 1
                set side 1
                set peak $excursion
            }
            continue
        }
        set now [expr {$excursion > 0.0 ? 1 : ($excursion < 0.0 ? -1 : $side)}]
        if {$now != $side} {
            if {$peak > 0.1} { incr lobes }
            set side $now
            set peak 0.0
        }
        set peak [expr {max($peak, abs($excursion))}]
    }
    if {$reached && $peak > 0.1} { incr lobes }
    dict create change $change overshoot_pct [expr {100.0 * $overshoot}] lobes $lobes
}

# Root mean square over a band from a spectral density table of {frequency density}, trapezoids
# on the power density.
proc measure::integrated_noise {table from to} {
    set power 0.0
    set previous {}
    set covered 0
    foreach row $table {
        lassign $row f density
        if {$f < $from || $f > $to} { set previous {}; continue }
        if {$previous ne {}} {
            lassign $previous f0 d0
            set power [expr {$power + 0.5 * ($d0 * $d0 + $density * $density) * ($f - $f0)}]
        }
        set previous [list $f $density]
        incr covered
    }
    if {$covered < 2 || [lindex $table 0 0] > $from * 1.000001 || [lindex $table end 0] < $to * 0.999999} {
        error "measure: the spectrum does not cover $from to $to Hz"
    }
    expr {sqrt($power)}
}

# CURRENT BY BLOCK

# Currents of the blocks from meters that each read the current into one pin: the supply pin of the
# pass device, core, bias, lockout, current limit and the rest together, and the pass device's sense
# pin. The sense finger's current leaves through that pin into the current limit, so it is taken off
# the pass device and counted with the limit. The blocks must add up to the input current within
# tolerance, all in the same unit.
proc measure::block_currents {meters total tolerance} {
    foreach name {pass sense core bias lockout limit rest} {
        if {![dict exists $meters $name]} {
            error "measure: no meter $name"
        }
        set $name [dict get $meters $name]
    }
    if {$sense > $tolerance} {
        error "measure: the sense pin takes in $sense, so its meter reads the wrong way"
    }
    set blocks [dict create pass_device [expr {$pass + $sense}] core $core bias $bias \
        lockout $lockout sense_and_limit [expr {$limit - $sense}] rest $rest]
    set sum [tcl::mathop::+ {*}[dict values $blocks]]
    if {abs($sum - $total) > $tolerance} {
        error "measure: the blocks draw $sum and the input $total, more than $tolerance apart"
    }
    return $blocks
}

# SIMULATOR OUTPUT

proc measure::read_file {path what} {
    if {![file readable $path]} {
        error "measure: no $what $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ngspice falls back to a transient search when every operating-point method fails. The point where
# that search stops can leave a latch undecided or a slow node unsettled, so such a run is refused.
proc measure::refuse_transient_op {log_text} {
    if {[regexp -line {^.*\mTransient op\M.*$} $log_text line]} {
        error "measure: the operating point came from ngspice's transient fallback ([string trim $line])"
    }
}

# A value that ngspice's print wrote as "name = value".
proc measure::printed_value {path name} {
    foreach line [split [read_file $path "printed values"] \n] {
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)\s*$} $line -> key value] && $key eq $name} {
            return [spice_number $value]
        }
    }
    error "measure: $path prints no $name"
}

# DECK PARAMETERS

# A bench's times and levels are read from the .param lines of the deck that ran, so the deck
# stays their one source.
proc measure::deck_param {deck name} {
    set text [read_file $deck deck]
    set value {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^\s*\.param\s+(.*)$} $line -> assignments]} continue
        foreach {-> key raw} [regexp -all -inline {([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $assignments] {
            if {$key eq $name} { set value $raw }
        }
    }
    if {$value eq {}} {
        error "measure: $deck sets no .param $name"
    }
    spice_number $value
}

# A number as SPICE writes it: a mantissa, a scale in lower case (meg also as Meg or MEG), and
# unit letters after it (5mA, 10uF, 1.2V). With -nounits no letters may follow the scale.
proc measure::spice_number {text args} {
    if {$args ni {{} -nounits}} {
        error "measure: usage: spice_number TEXT ?-nounits?"
    }
    set scales {t 1e12 g 1e9 meg 1e6 Meg 1e6 MEG 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set refused "measure: not a number \"$text\""
    if {![regexp {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?)([A-Za-z]*)$} $text -> mantissa letters]} {
        error $refused
    }

    # Upper-case M is refused, because SPICE reads it as milli and a reader as mega, and so is mil
    # (25.4 um to SPICE). So are the other upper-case scales, atto, and an e without its exponent.
    set scale 1.0
    set unit $letters
    if {[regexp {^(meg|Meg|MEG|[tgkmunpf])(.*)$} $letters -> prefix unit]} {
        if {$prefix eq "m" && [regexp -nocase {^(il|eg)} $unit]} {
            error $refused
        }
        set scale [dict get $scales $prefix]
    } elseif {[regexp {^[TGKMUNPFAaEe]} $letters]} {
        error $refused
    }
    if {$args eq "-nounits" && $unit ne ""} {
        error $refused
    }

    # scan, not expr, so that a leading zero is never read as octal
    scan $mantissa %g value
    set value [expr {$value * $scale}]
    if {abs($value) == Inf} {
        error "measure: out of range \"$text\""
    }
    return $value
}
