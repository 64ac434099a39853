package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] model fit.tcl]

# HELPERS

# expected is "target share": a relative tolerance
proc relative {expected actual} {
    lassign $expected target share
    expr {[string is double -strict $actual] && abs($actual - $target) <= $share * abs($target)}
}
customMatch relative relative

proc thermal {celsius} {
    expr {1.380649e-23 * ($celsius + 273.15) / 1.602176634e-19}
}

# The law written out again here, in another form, so that the fit's own procs are not their reference
proc law_current {is vt n ut v} {
    set x [expr {($v - $vt) / (2 * $n * $ut)}]
    set s [expr {max($x, 0.0) + log(1.0 + exp(-abs($x)))}]
    expr {$is * $s * $s}
}

proc law_voltage {is vt n ut current} {
    expr {$vt + 2 * $n * $ut * log(exp(sqrt($current / $is)) - 1.0)}
}

# dI/dV = Is s sigmoid(x) / (n UT), and with e^x = e^s - 1 the sigmoid is 1 - e^-s
proc law_gm {is n ut current} {
    expr {sqrt($current * $is) * (1.0 - exp(-sqrt($current / $is))) / ($n * $ut)}
}

set pass {is 1.2394e-4 vt 0.58717 n 1.42754}
set ut27 [thermal 27]

# Points of the pass device's law every 2 mV from 0.05 to 6 mA, currents scaled by gain
proc pass_points {{gain 1.0} {noise 0.0}} {
    dict with ::pass {}
    set from [law_voltage $is $vt $n $::ut27 0.05e-3]
    set to [law_voltage $is $vt $n $::ut27 6e-3]
    set points {}
    for {set k 0} {$from + 2e-3 * $k <= $to} {incr k} {
        set v [expr {$from + 2e-3 * $k}]
        set current [expr {$gain * [law_current $is $vt $n $::ut27 $v] * (1 + $noise * (2 * rand() - 1))}]
        lappend points [list $v $current]
    }
    return $points
}

# Fitted gm against the generating law's, as the worst relative error at 0.15, 1 and 5 mA
proc gm_error {law} {
    set worst 0.0
    foreach current {0.15e-3 1e-3 5e-3} {
        set expected [law_gm [dict get $::pass is] [dict get $::pass n] $::ut27 $current]
        set fitted [fit::ln2_gm_at_current $law $::ut27 $current]
        set worst [expr {max($worst, abs($fitted - $expected) / $expected)}]
    }
    return $worst
}

set ln2 0.6931471805599453
set weak {is 1e-6 vt 0.5 n 1.5}

# THERMAL VOLTAGE

test thermal_voltage-1 {kT/q at 27 C is 25.86 mV} -body {
    list [expr {abs([fit::thermal_voltage 27] - 25.86e-3) < 0.01e-3}] [relative [list [thermal 27] 1e-12] [fit::thermal_voltage 27]]
} -result {1 1}

test thermal_voltage-2 {kT/q scales with the absolute temperature} -body {
    expr {[fit::thermal_voltage 85] / [fit::thermal_voltage -20]}
} -match relative -result {1.414774 1e-6}

test thermal_voltage-3 {a temperature that is not a number fails} -body {
    fit::thermal_voltage warm
} -returnCodes error -result {fit: not a temperature "warm"}

test thermal_voltage-4 {an empty temperature and one below absolute zero fail} -body {
    list [catch {fit::thermal_voltage {}}] [catch {fit::thermal_voltage -300}]
} -result {1 1}

test thermal_voltage-5 {absolute zero fails, since every law divides by UT} -body {
    fit::thermal_voltage -273.15
} -returnCodes error -match glob -result {fit: not a temperature*}

# HELPERS OF THE LAW

test softplus-1 {ln(1 + e^x) at both ends and between} -body {
    list [fit::softplus 50] [expr {[fit::softplus -50] / exp(-50)}] [fit::softplus 0] \
        [expr {abs([fit::softplus 1] - log(1 + exp(1))) < 1e-15}]
} -result [list 50 1.0 $ln2 1]

test expm1-1 {e^s - 1 keeps its digits near zero} -body {
    list [expr {[fit::expm1 1e-7] / (1e-7 + 0.5e-14)}] [expr {[fit::expm1 -1e-7] / (-1e-7 + 0.5e-14)}] \
        [expr {abs([fit::expm1 1.0] - (exp(1.0) - 1)) < 1e-15}]
} -result {1.0 1.0 1}

# LN^2 LAW AT KNOWN POINTS
# With ut 25 mV, n 1.5 and vt 0.5 V, 2 n UT is 75 mV: x is -45 at -2.875 V, -20 at -1.0 V, 0 at
# 0.5 V, 30 at 2.75 V and 50 at 4.25 V. ln(1 + e^x) keeps some 1e-7 of relative error near x = -20.

test ln2_current-1 {deep weak inversion: I = Is exp(2x), on both sides of the softplus cut} -body {
    list [relative {1.0 1e-12} [expr {[fit::ln2_current $weak 0.025 -2.875] / (1e-6 * exp(-90))}]] \
        [relative {1.0 1e-6} [expr {[fit::ln2_current $weak 0.025 -1.0] / (1e-6 * exp(-40))}]]
} -result {1 1}

test ln2_current-2 {strong inversion: I = Is x^2, on both sides of the softplus cut} -body {
    list [relative {2500e-6 1e-12} [fit::ln2_current $weak 0.025 4.25]] \
        [relative {900e-6 1e-12} [fit::ln2_current $weak 0.025 2.75]]
} -result {1 1}

test ln2_current-3 {between: I = Is ln^2 2 at V = Vt} -body {
    fit::ln2_current $weak 0.025 0.5
} -match relative -result [list [expr {1e-6 * $ln2 * $ln2}] 1e-12]

test ln2_gm-1 {weak inversion: gm = I / (n UT)} -body {
    list [relative {1.0 1e-12} [expr {[fit::ln2_gm $weak 0.025 -2.875] / (1e-6 * exp(-90) / 0.0375)}]] \
        [relative {1.0 1e-6} [expr {[fit::ln2_gm $weak 0.025 -1.0] / (1e-6 * exp(-40) / 0.0375)}]]
} -result {1 1}

test ln2_gm-2 {strong inversion: gm = Is x / (n UT)} -body {
    fit::ln2_gm $weak 0.025 4.25
} -match relative -result [list [expr {1e-6 * 50 / 0.0375}] 1e-12]

test ln2_gm-3 {between: gm = Is ln2 / (2 n UT) at V = Vt} -body {
    fit::ln2_gm $weak 0.025 0.5
} -match relative -result [list [expr {1e-6 * $ln2 / 0.075}] 1e-12]

test ln2_gm-4 {gm is the slope of the current, against a central difference} -body {
    set v 0.62
    expr {[fit::ln2_gm $weak 0.025 $v] * 2e-6 /
          ([fit::ln2_current $weak 0.025 [expr {$v + 1e-6}]] - [fit::ln2_current $weak 0.025 [expr {$v - 1e-6}]])}
} -match relative -result {1.0 1e-6}

test ln2_voltage-1 {the voltage of a current in weak, middle and strong inversion} -body {
    list [format %.9f [fit::ln2_voltage $weak 0.025 [expr {1e-6 * exp(-40)}]]] \
        [format %.9f [fit::ln2_voltage $weak 0.025 [expr {1e-6 * $ln2 * $ln2}]]] \
        [format %.9f [fit::ln2_voltage $weak 0.025 [expr {1e-6 * 2500}]]] \
        [format %.9f [fit::ln2_voltage $weak 0.025 [expr {1e-6 * 900}]]]
} -result {-1.000000000 0.500000000 4.250000000 2.750000000}

test ln2_voltage-2 {a zero, negative or missing current has no voltage} -body {
    list [catch {fit::ln2_voltage $weak 0.025 0}] [catch {fit::ln2_voltage $weak 0.025 -1e-3}] \
        [catch {fit::ln2_voltage $weak 0.025 {}}]
} -result {1 1 1}

test ln2_gm_at_current-1 {gm at a current: I / (n UT) weak, sqrt(Is I) / (n UT) strong} -body {
    set deep [expr {1e-6 * exp(-40)}]
    list [relative {1.0 1e-6} [expr {[fit::ln2_gm_at_current $weak 0.025 $deep] / ($deep / 0.0375)}]] \
        [relative {1.0 1e-12} [expr {[fit::ln2_gm_at_current $weak 0.025 4e-3] / (sqrt(1e-6 * 4e-3) / 0.0375)}]]
} -result {1 1}

test ln2_gm_at_current-2 {gm at the pass device's currents against the law's derivative} -body {
    set worst 0.0
    foreach current {0.15e-3 1e-3 5e-3} {
        set expected [law_gm [dict get $pass is] [dict get $pass n] $ut27 $current]
        set worst [expr {max($worst, abs([fit::ln2_gm_at_current $pass $ut27 $current] / $expected - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

# LN^2 LAW FITTED

test ln2_law-1 {the pass device's law comes back from its own points} -body {
    set law [fit::ln2_law [pass_points] $ut27]
    list [relative [list [dict get $pass is] 1e-3] [dict get $law is]] \
        [expr {abs([dict get $law vt] - [dict get $pass vt]) < 1e-5}] \
        [relative [list [dict get $pass n] 1e-3] [dict get $law n]] [expr {[dict get $law rms_error] < 1e-6}]
} -result {1 1 1 1}

test ln2_law-2 {the fitted gm at 0.15, 1 and 5 mA lies within 0.5% of the law's} -body {
    expr {[gm_error [fit::ln2_law [pass_points] $ut27]] < 0.005}
} -result 1

test ln2_law-3 {with 1% of noise on the current the fitted gm stays within 2%} -body {
    expr {srand(20261224)}
    set law [fit::ln2_law [pass_points 1.0 0.01] $ut27]
    list [expr {[gm_error $law] < 0.02}] [expr {[dict get $law rms_error] > 1e-3}]
} -result {1 1}

test ln2_law-4 {currents doubled give an Is twice as large and the same vt and n} -body {
    set single [fit::ln2_law [pass_points] $ut27]
    set double [fit::ln2_law [pass_points 2.0] $ut27]
    list [relative {2.0 0.002} [expr {[dict get $double is] / [dict get $single is]}]] \
        [expr {abs([dict get $double vt] - [dict get $single vt]) < 1e-5}] \
        [relative [list [dict get $single n] 1e-3] [dict get $double n]]
} -result {1 1 1}

test ln2_law-5 {the points may come in any order} -body {
    set forward [fit::ln2_law [pass_points] $ut27]
    set backward [fit::ln2_law [lreverse [pass_points]] $ut27]
    relative [list [dict get $forward is] 1e-9] [dict get $backward is]
} -result 1

test ln2_law-6 {a current that falls as the voltage rises fails} -body {
    fit::ln2_law [lmap point [pass_points] {list [expr {-[lindex $point 0]}] [lindex $point 1]}] $ut27
} -returnCodes error -result {fit: the current does not rise with the voltage}

test ln2_law-7 {four points, or none, are too few} -body {
    list [catch {fit::ln2_law [lrange [pass_points] 0 3] $ut27} message] $message \
        [catch {fit::ln2_law {} $ut27}]
} -result {1 {fit: the law needs five points or more, got 4} 1}

test ln2_law-8 {a zero or negative current fails} -body {
    set points [pass_points]
    list [catch {fit::ln2_law [lreplace $points 3 3 {0.6 0.0}] $ut27} message] $message \
        [catch {fit::ln2_law [lreplace $points 3 3 {0.6 -1e-4}] $ut27}]
} -result {1 {fit: the law needs points {v i} with i > 0, got "0.6 0.0"} 1}

test ln2_law-9 {a point that is not a number or has no current fails} -body {
    set points [pass_points]
    list [catch {fit::ln2_law [lreplace $points 3 3 {0.6 1e-4mA}] $ut27}] \
        [catch {fit::ln2_law [lreplace $points 3 3 {0.6}] $ut27}] \
        [catch {fit::ln2_law [lreplace $points 3 3 {x 1e-4}] $ut27}]
} -result {1 1 1}

test ln2_law-10 {a point of three numbers is not a pair and fails} -body {
    set points [pass_points]
    fit::ln2_law [lreplace $points 3 3 {0.6 1e-4 2e-6}] $ut27
} -returnCodes error -match glob -result {fit: *}

# LN^2 LAW FIT INTERNALS

test ln2_residuals-1 {no residual on the law's own points, ln 2 on doubled currents} -body {
    dict with pass {}
    set p [list [expr {log($is)}] $vt [expr {log($n)}]]
    set exact [fit::ln2_residuals $p [pass_points] $ut27]
    set double [fit::ln2_residuals $p [pass_points 2.0] $ut27]
    list [expr {max([tcl::mathfunc::max {*}$exact], -[tcl::mathfunc::min {*}$exact]) < 1e-12}] \
        [expr {abs([tcl::mathfunc::max {*}$double] + $ln2) < 1e-12 && abs([tcl::mathfunc::min {*}$double] + $ln2) < 1e-12}]
} -result {1 1}

test ln2_cost-1 {the cost is the sum of squared residuals} -body {
    dict with pass {}
    set p [list [expr {log($is)}] $vt [expr {log($n)}]]
    set points [pass_points 2.0]
    fit::ln2_cost $p $points $ut27
} -match relative -result [list [expr {[llength [pass_points]] * $ln2 * $ln2}] 1e-12]

test ln2_normal-1 {J'r is half the cost's gradient, and J'J counts the points on its first diagonal} -body {
    dict with pass {}
    set p [list [expr {log(1.1 * $is)}] [expr {$vt + 0.01}] [expr {log(0.95 * $n)}]]
    set points [pass_points]
    lassign [fit::ln2_normal $p $points $ut27] matrix gradient
    set worst 0.0
    for {set k 0} {$k < 3} {incr k} {
        set up $p
        set down $p
        lset up $k [expr {[lindex $p $k] + 1e-6}]
        lset down $k [expr {[lindex $p $k] - 1e-6}]
        set numeric [expr {0.5 * ([fit::ln2_cost $up $points $ut27] - [fit::ln2_cost $down $points $ut27]) / 2e-6}]
        set worst [expr {max($worst, abs([lindex $gradient $k] / $numeric - 1))}]
    }
    list [expr {$worst < 1e-5}] [lindex $matrix 0 0] \
        [expr {[lindex $matrix 0 1] == [lindex $matrix 1 0] && [lindex $matrix 1 2] == [lindex $matrix 2 1]}]
} -result [list 1 [expr {double([llength [pass_points]])}] 1]

# LINEAR ALGEBRA

test solve-1 {a system that needs a row swap} -body {
    lmap x [fit::solve {{0.0 2.0 1.0} {1.0 1.0 1.0} {2.0 1.0 3.0}} {7.0 6.0 13.0}] {format %.12f $x}
} -result {1.000000000000 2.000000000000 3.000000000000}

test solve-2 {whole numbers are not divided as integers} -body {
    lmap x [fit::solve {{2 1} {1 3}} {1 1}] {format %.12f $x}
} -result {0.400000000000 0.200000000000}

test solve-3 {a singular matrix fails} -body {
    fit::solve {{1.0 2.0} {2.0 4.0}} {1.0 1.0}
} -returnCodes error -result {fit: singular system}

test solve-4 {a singular matrix fails when rounding leaves a tiny pivot} -body {
    fit::solve {{1.0 2.0 3.0} {4.0 5.0 6.0} {7.0 8.0 9.0}} {1.0 1.0 1.0}
} -returnCodes error -result {fit: singular system}

test straight_line-1 {slope and intercept of a rising and of a falling line} -body {
    set rising [lmap x {0 1 2 3 4} {list $x [expr {3.0 * $x - 2}]}]
    set falling [lmap x {0 1 2 3 4} {list $x [expr {1 - 0.5 * $x}]}]
    lmap value [concat [fit::straight_line $rising] [fit::straight_line $falling]] {format %.9f $value}
} -result {3.000000000 -2.000000000 -0.500000000 1.000000000}

test straight_line-2 {one point, no point, or points on one x fail} -body {
    list [catch {fit::straight_line {{1 2}}}] [catch {fit::straight_line {}}] \
        [catch {fit::straight_line {{1 2} {1 3} {1 4}}} message] $message
} -result {1 1 1 {fit: the points of a line share one x}}

# CURVES

set hump {{0 0} {1 10} {2 0}}

test check_curve-1 {a curve of fewer than three points fails, an empty one too} -body {
    list [catch {fit::check_curve {{0 0} {1 1}} test} message] $message [catch {fit::check_curve {} test}]
} -result {1 {fit: test has fewer than three points} 1}

test check_curve-2 {a point that is not a pair of numbers fails} -body {
    list [catch {fit::check_curve {{0 0} {1 1 1} {2 2}} test}] [catch {fit::check_curve {{0 0} {1 x} {2 2}} test}] \
        [catch {fit::check_curve {{0 0} {1} {2 2}} test}]
} -result {1 1 1}

test check_curve-3 {a curve that does not rise in x fails} -body {
    list [catch {fit::check_curve {{0 0} {1 1} {1 2}} test} message] $message \
        [catch {fit::check_curve {{2 0} {1 1} {0 2}} test}] [fit::check_curve $hump test]
} -result {1 {fit: test does not rise in x at 1} 1 {}}

test interpolate-1 {between points on both flanks, and at the ends} -body {
    list [fit::interpolate $hump 0.5] [fit::interpolate $hump 1.25] [fit::interpolate $hump 0] [fit::interpolate $hump 2]
} -result {5.0 7.5 0 0}

test interpolate-2 {outside the curve fails} -body {
    list [catch {fit::interpolate $hump 2.5}] [catch {fit::interpolate $hump -0.1}] [catch {fit::interpolate {{0 0}} 0}]
} -result {1 1 1}

test crossing-1 {rising and falling curves, and the first of two crossings} -body {
    list [fit::crossing {{0 0} {1 1} {2 2}} 0.25] [fit::crossing {{0 2} {1 1} {2 0}} 0.25] \
        [fit::crossing {{0 0} {1 2} {2 0}} 1.0] [fit::crossing {{0 2} {1 0} {2 2}} 1.0]
} -result {0.25 1.75 0.5 0.5}

test crossing-2 {a level that the curve never reaches fails} -body {
    fit::crossing $hump 11
} -returnCodes error -result {fit: the curve never reaches 11}

test slope-1 {least-squares slope of a parabola over a window, rising and falling} -body {
    set rising {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend rising [list [expr {$k * 0.1}] [expr {($k * 0.1) ** 2}]]
    }
    set falling [lmap point $rising {list [lindex $point 0] [expr {-[lindex $point 1]}]}]
    list [format %.9f [fit::slope $rising 0.85 1.15]] [format %.9f [fit::slope $falling 0.85 1.15]]
} -result {2.000000000 -2.000000000}

test slope-2 {a window with one point or none fails} -body {
    set curve {}
    for {set k 0} {$k <= 20} {incr k} {
        lappend curve [list [expr {$k * 0.1}] $k]
    }
    list [catch {fit::slope $curve 0.95 1.05}] [catch {fit::slope $curve 5 6}]
} -result {1 1}

# INPUT STAGE

# itail tanh((vd - vos) / vlin) from -span to span in 1 mV steps
proc tanh_curve {itail vlin vos span} {
    set curve {}
    for {set k [expr {-round($span / 1e-3)}]} {$k <= round($span / 1e-3)} {incr k} {
        set vd [expr {$k * 1e-3}]
        lappend curve [list $vd [expr {$itail * tanh(($vd - $vos) / $vlin)}]]
    }
    return $curve
}

test tanh_stage-1 {tail current, offset and gm of a known pair} -body {
    set stage [fit::tanh_stage [tanh_curve 10e-6 0.05 2e-3 0.4] 0.01]
    list [relative {10e-6 1e-6} [dict get $stage itail]] [expr {abs([dict get $stage vos] - 2e-3) < 2e-6}] \
        [relative {2e-4 0.015} [dict get $stage gm]] [relative {0.05 0.015} [dict get $stage vlin]]
} -result {1 1 1 1}

test tanh_stage-2 {twice the tail current gives twice itail and gm and the same vlin} -body {
    set single [fit::tanh_stage [tanh_curve 10e-6 0.05 0.0 0.4] 0.01]
    set double [fit::tanh_stage [tanh_curve 20e-6 0.05 0.0 0.4] 0.01]
    list [relative {2.0 1e-9} [expr {[dict get $double itail] / [dict get $single itail]}]] \
        [relative {2.0 1e-9} [expr {[dict get $double gm] / [dict get $single gm]}]] \
        [relative [list [dict get $single vlin] 1e-9] [dict get $double vlin]]
} -result {1 1 1}

test tanh_stage-3 {a falling curve fails} -body {
    fit::tanh_stage [lmap point [tanh_curve 10e-6 0.05 0.0 0.4] {list [lindex $point 0] [expr {-[lindex $point 1]}]}] 0.01
} -returnCodes error -match glob -result {fit: the input stage's current *}

test tanh_stage-4 {a curve that keeps one sign fails} -body {
    fit::tanh_stage [lmap point [tanh_curve 10e-6 0.05 0.0 0.4] {list [lindex $point 0] [expr {[lindex $point 1] + 20e-6}]}] 0.01
} -returnCodes error -result {fit: the input stage's current does not change sign across the sweep}

test tanh_stage-5 {a sweep of one vlin each way has not saturated and fails} -body {
    fit::tanh_stage [tanh_curve 10e-6 0.05 0.0 0.05] 0.01
} -returnCodes error -result {fit: the input stage's current has not saturated at the ends of the sweep}

test tanh_stage-6 {too few points or a garbled point fail} -body {
    set curve [tanh_curve 10e-6 0.05 0.0 0.4]
    list [catch {fit::tanh_stage [lrange $curve 0 1] 0.01}] [catch {fit::tanh_stage {} 0.01}] \
        [catch {fit::tanh_stage [lreplace $curve 5 5 {-0.395 oops}] 0.01}]
} -result {1 1 1}

# SERIES R-C BRANCH

set omega [expr {2 * acos(-1) * 1e6}]

# Y = 1 / (R - j / (omega C)) = (R + j / (omega C)) / (R^2 + 1 / (omega C)^2)
proc branch_admittance {r c omega} {
    set x [expr {1.0 / ($omega * $c)}]
    set denominator [expr {$r * $r + $x * $x}]
    list [expr {$r / $denominator}] [expr {$x / $denominator}]
}

test series_rc-1 {R and C of a known branch} -body {
    set branch [fit::series_rc [branch_admittance 840.0 34e-12 $omega] $omega]
    list [relative {840.0 1e-9} [dict get $branch r]] [relative {34e-12 1e-9} [dict get $branch c]]
} -result {1 1}

test series_rc-2 {a swapped sign of either part fails} -body {
    lassign [branch_admittance 840.0 34e-12 $omega] re im
    list [catch {fit::series_rc [list $re [expr {-$im}]] $omega} message] $message \
        [catch {fit::series_rc [list [expr {-$re}] $im] $omega}]
} -match glob -result {1 {fit: the admittance * is not a series R-C} 1}

test series_rc-3 {no admittance, no frequency or a garbled admittance fails} -body {
    list [catch {fit::series_rc {0.0 0.0} $omega}] [catch {fit::series_rc [branch_admittance 840.0 34e-12 $omega] 0.0}] \
        [catch {fit::series_rc {1e-3 oops} $omega}]
} -result {1 1 1}

test series_rc_admittance-1 {the admittance of a known branch, and back} -body {
    set expected [branch_admittance 1100.0 9.5e-12 $omega]
    set admittance [fit::series_rc_admittance 1100.0 9.5e-12 $omega]
    set branch [fit::series_rc $admittance $omega]
    list [relative [list [lindex $expected 0] 1e-12] [lindex $admittance 0]] \
        [relative [list [lindex $expected 1] 1e-12] [lindex $admittance 1]] \
        [relative {1100.0 1e-9} [dict get $branch r]] [relative {9.5e-12 1e-9} [dict get $branch c]]
} -result {1 1 1 1}

# AGREEMENT

test error_pct-1 {unequal values in both orders} -body {
    list [fit::error_pct 110.0 100.0] [format %.6f [fit::error_pct 100.0 110.0]] [fit::error_pct 90.0 100.0] \
        [fit::error_pct -110.0 -100.0]
} -result {10.0 9.090909 10.0 10.0}

test error_pct-2 {a zero reference is refused} -body {
    fit::error_pct 1.0 0.0
} -returnCodes error -result {fit: no reference to compare with}

cleanupTests
