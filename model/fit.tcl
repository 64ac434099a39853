package require Tcl 8.6

namespace eval fit {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable iterations 200
}

# THERMAL VOLTAGE

proc fit::thermal_voltage {celsius} {
    variable boltzmann
    variable charge
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        error "fit: not a temperature \"$celsius\""
    }
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# LN^2 LAW
# I = Is ln^2(1 + exp((V - Vt) / (2 n UT))), from weak to strong inversion. A law is a dict of is,
# vt and n. V is Vsg for a PMOS and Vgs for an NMOS.

# ln(1 + e^x) and e^s - 1 without losing digits at either end; Tcl has no log1p or expm1.
proc fit::softplus {x} {
    if {$x > 40} { return $x }
    if {$x < -40} { return [expr {exp($x)}] }
    expr {log(1.0 + exp($x))}
}

proc fit::expm1 {s} {
    if {abs($s) < 1e-5} { return [expr {$s + 0.5 * $s * $s}] }
    expr {exp($s) - 1.0}
}

proc fit::ln2_current {law ut v} {
    dict with law {
        set s [softplus [expr {($v - $vt) / (2 * $n * $ut)}]]
        return [expr {$is * $s * $s}]
    }
}

proc fit::ln2_gm {law ut v} {
    dict with law {
        set x [expr {($v - $vt) / (2 * $n * $ut)}]
        set s [softplus $x]
        set sigmoid [expr {1.0 / (1.0 + exp(-$x))}]
        return [expr {$is * $s * $sigmoid / ($n * $ut)}]
    }
}

# Inverse of the law: the voltage that carries a given current.
proc fit::ln2_voltage {law ut current} {
    if {!($current > 0)} {
        error "fit: the law has no voltage for a current of $current"
    }
    dict with law {
        set s [expr {sqrt($current / $is)}]
        set x [expr {$s > 40 ? $s : log([expm1 $s])}]
        return [expr {$vt + 2 * $n * $ut * $x}]
    }
}

proc fit::ln2_gm_at_current {law ut current} {
    ln2_gm $law $ut [ln2_voltage $law $ut $current]
}

# Fits the law to points {v i}, all with i > 0, by Levenberg-Marquardt on ln(i), so that every
# point counts by its relative error. The start comes from the straight line through sqrt(i) over
# the upper half of the points.
proc fit::ln2_law {points ut} {
    variable iterations
    if {[llength $points] < 5} {
        error "fit: the law needs five points or more, got [llength $points]"
    }
    foreach point $points {
        lassign $point v i
        if {[llength $point] != 2 || ![string is double -strict $v] || ![string is double -strict $i] || !($i > 0)} {
            error "fit: the law needs points {v i} with i > 0, got \"$point\""
        }
    }
    set sorted [lsort -real -index 0 $points]
    set upper [lrange $sorted [expr {[llength $sorted] / 2}] end]
    set line [straight_line [lmap point $upper {list [lindex $point 0] [expr {sqrt([lindex $point 1])}]}]]
    lassign $line slope intercept
    if {!($slope > 0)} {
        error "fit: the current does not rise with the voltage"
    }
    set n 1.5
    set p [list [expr {log(pow($slope * 2 * $n * $ut, 2))}] [expr {-$intercept / $slope}] [expr {log($n)}]]

    set damping 1e-3
    set cost [ln2_cost $p $sorted $ut]
    for {set round 0} {$round < $iterations} {incr round} {
        lassign [ln2_normal $p $sorted $ut] matrix gradient
        set improved 0
        for {set trial 0} {$trial < 20} {incr trial} {
            set damped $matrix
            for {set k 0} {$k < 3} {incr k} {
                lset damped $k $k [expr {[lindex $matrix $k $k] * (1 + $damping)}]
            }
            set step [solve $damped [lmap g $gradient {expr {-$g}}]]
            set trial_p [lmap a $p b $step {expr {$a + $b}}]
            set trial_cost [ln2_cost $trial_p $sorted $ut]
            if {$trial_cost < $cost} {
                set improved 1
                break
            }
            set damping [expr {$damping * 10}]
        }
        if {!$improved} break
        set change [expr {$cost - $trial_cost}]
        set p $trial_p
        set cost $trial_cost
        set damping [expr {max($damping / 10, 1e-12)}]
        if {$change < 1e-14 * max($cost, 1e-30)} break
    }
    lassign $p log_is vt log_n
    set law [dict create is [expr {exp($log_is)}] vt $vt n [expr {exp($log_n)}]]
    dict set law rms_error [expr {sqrt($cost / [llength $sorted])}]
    return $law
}

proc fit::ln2_residuals {p points ut} {
    lassign $p log_is vt log_n
    set law [dict create is [expr {exp($log_is)}] vt $vt n [expr {exp($log_n)}]]
    lmap point $points {
        lassign $point v i
        expr {log([ln2_current $law $ut $v]) - log($i)}
    }
}

proc fit::ln2_cost {p points ut} {
    set cost 0.0
    foreach r [ln2_residuals $p $points $ut] {
        set cost [expr {$cost + $r * $r}]
    }
    return $cost
}

# Normal equations J'J and J'r of the residuals in ln(i), with the analytic Jacobian.
proc fit::ln2_normal {p points ut} {
    lassign $p log_is vt log_n
    set n [expr {exp($log_n)}]
    set matrix {{0 0 0} {0 0 0} {0 0 0}}
    set gradient {0 0 0}
    foreach point $points r [ln2_residuals $p $points $ut] {
        set v [lindex $point 0]
        set x [expr {($v - $vt) / (2 * $n * $ut)}]
        set s [softplus $x]
        set sigmoid [expr {1.0 / (1.0 + exp(-$x))}]
        set row [list 1.0 [expr {-$sigmoid / ($s * $n * $ut)}] [expr {-2 * $x * $sigmoid / $s}]]
        for {set j 0} {$j < 3} {incr j} {
            lset gradient $j [expr {[lindex $gradient $j] + [lindex $row $j] * $r}]
            for {set k 0} {$k < 3} {incr k} {
                lset matrix $j $k [expr {[lindex $matrix $j $k] + [lindex $row $j] * [lindex $row $k]}]
            }
        }
    }
    list $matrix $gradient
}

# LINEAR ALGEBRA

# Gaussian elimination with partial pivoting.
proc fit::solve {matrix rhs} {
    set size [llength $rhs]
    set largest 0.0
    for {set k 0} {$k < $size} {incr k} {
        lset matrix $k [lmap value [concat [lindex $matrix $k] [lindex $rhs $k]] {expr {double($value)}}]
        foreach value [lrange [lindex $matrix $k] 0 end-1] {
            set largest [expr {max($largest, abs($value))}]
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $column]) <= 1e-12 * $largest} {
            error "fit: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set k $column} {$k <= $size} {incr k} {
                lset matrix $row $k [expr {[lindex $matrix $row $k] - $factor * [lindex $matrix $column $k]}]
            }
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [expr {$sum - [lindex $matrix $row $k] * [lindex $x $k]}]
        }
        lset x $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $x
}

# Least-squares line through points {x y}: {slope intercept}.
proc fit::straight_line {points} {
    set count [llength $points]
    if {$count < 2} {
        error "fit: a line needs two points or more"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach point $points {
        lassign $point x y
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {$denominator == 0} {
        error "fit: the points of a line share one x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    list $slope [expr {($sy - $slope * $sx) / $count}]
}

# CURVES
# A curve is a list of points {x y} with x rising.

proc fit::check_curve {curve what} {
    if {[llength $curve] < 3} {
        error "fit: $what has fewer than three points"
    }
    set previous -Inf
    foreach point $curve {
        if {[llength $point] != 2} {
            error "fit: $what has a point \"$point\" that is not {x y}"
        }
        lassign $point x y
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "fit: $what has a point \"$point\" that is not a pair of numbers"
        }
        if {$x <= $previous} {
            error "fit: $what does not rise in x at $x"
        }
        set previous $x
    }
}

proc fit::interpolate {curve x} {
    check_curve $curve curve
    if {$x < [lindex $curve 0 0] || $x > [lindex $curve end 0]} {
        error "fit: $x lies outside the curve"
    }
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {$x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous $point
    }
}

# First x at which the curve crosses level y, interpolated.
proc fit::crossing {curve level} {
    check_curve $curve curve
    set previous [lindex $curve 0]
    foreach point [lrange $curve 1 end] {
        lassign $previous x0 y0
        lassign $point x1 y1
        if {($y0 - $level) * ($y1 - $level) <= 0 && $y0 != $y1} {
            return [expr {$x0 + ($level - $y0) * ($x1 - $x0) / ($y1 - $y0)}]
        }
        set previous $point
    }
    error "fit: the curve never reaches $level"
}

# Slope of the curve by a least-squares line over from <= x <= to.
proc fit::slope {curve from to} {
    check_curve $curve curve
    set window [lmap point $curve {
        if {[lindex $point 0] < $from || [lindex $point 0] > $to} continue
        set point
    }]
    lindex [straight_line $window] 0
}

# INPUT STAGE
# Output current of a differential pair into a mirror, I = itail tanh((vd - vos) / vlin), from its
# curve against vd. itail is half the swing between the ends, and gm1 = itail / vlin the slope at
# the crossing.
proc fit::tanh_stage {curve window} {
    check_curve $curve "the input stage's curve"
    set low [lindex $curve 0 1]
    set high [lindex $curve end 1]
    if {!($high > 0 && $low < 0)} {
        error "fit: the input stage's current does not change sign across the sweep"
    }
    set itail [expr {($high - $low) / 2}]
    set centre [expr {($high + $low) / 2}]
    set vos [crossing $curve $centre]
    set gm [slope $curve [expr {$vos - $window}] [expr {$vos + $window}]]
    if {!($gm > 0)} {
        error "fit: the input stage's current falls as vd rises"
    }
    # The ends must lie 3 vlin or more from the crossing, where tanh is within 0.5% of one.
    set vlin [expr {$itail / $gm}]
    if {[lindex $curve 0 0] > $vos - 3 * $vlin || [lindex $curve end 0] < $vos + 3 * $vlin} {
        error "fit: the input stage's current has not saturated at the ends of the sweep"
    }
    dict create itail $itail vlin $vlin vos $vos gm $gm centre $centre
}

# SERIES R-C BRANCH
# Admittance {re im} of a series R-C at angular frequency omega.
proc fit::series_rc {admittance omega} {
    lassign $admittance re im
    set magnitude [expr {$re * $re + $im * $im}]
    if {!($magnitude > 0) || !($omega > 0)} {
        error "fit: no series R-C in an admittance of $admittance"
    }
    set resistance [expr {$re / $magnitude}]
    set reactance [expr {-$im / $magnitude}]
    if {!($resistance > 0) || !($reactance < 0)} {
        error "fit: the admittance $admittance is not a series R-C"
    }
    dict create r $resistance c [expr {-1.0 / ($omega * $reactance)}]
}

proc fit::series_rc_admittance {r c omega} {
    set reactance [expr {-1.0 / ($omega * $c)}]
    set magnitude [expr {$r * $r + $reactance * $reactance}]
    list [expr {$r / $magnitude}] [expr {-$reactance / $magnitude}]
}

# AGREEMENT

proc fit::error_pct {model reference} {
    if {!($reference != 0)} {
        error "fit: no reference to compare with"
    }
    expr {100.0 * abs($model - $reference) / abs($reference)}
}
