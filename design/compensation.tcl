package require Tcl 8.6

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval compensation {
    variable names {gm1 gm2 gmL gmf Ro1 Ro2 RL Co1 Co2 CL Cgd Cfb Rfb beta0 Rm1 Cm1 Rm2 Cm2}
    variable nonzero {Ro1 Ro2 RL Rfb beta0}
    variable pi [expr {acos(-1.0)}]

    # Frequency grid for the margins of the model
    variable grid_start_hz 1e-3
    variable grid_stop_hz 1e12
    variable points_per_decade 100
    variable bisections 60
    variable root_iterations 500
}

foreach name {cadd csub cmul cdiv cabs carg} {
    interp alias {} ::compensation::$name {} ::measure::$name
}

# PARAMETERS

proc compensation::check_params {params {source parameters}} {
    variable names
    variable nonzero
    foreach name [dict keys $params] {
        if {$name ni $names} {
            error "$source: unknown parameter \"$name\""
        }
    }
    foreach name $names {
        if {![dict exists $params $name]} {
            error "$source: missing parameter \"$name\""
        }
        set value [dict get $params $name]
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
            error "$source: $name is not a number: \"$value\""
        }
        if {$value < 0} {
            error "$source: $name must not be negative ($value)"
        }
        if {$name in $nonzero && $value == 0} {
            error "$source: $name must be above zero"
        }
    }
    return $params
}

# Lines of a text file with their numbers, # comments and blank lines dropped, each split into
# exactly count fields.
proc compensation::records {text source count form} {
    set records {}
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim [regsub {#.*} $line {}]]
        if {$line eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "$source:$line_number: expected \"$form\", found \"$line\""
        }
        lappend records $line_number $fields
    }
    return $records
}

proc compensation::parse_params {text {source parameters}} {
    variable names
    set params {}
    foreach {line_number fields} [records $text $source 2 "name value"] {
        lassign $fields name value
        if {$name ni $names} {
            error "$source:$line_number: unknown parameter \"$name\""
        }
        if {[dict exists $params $name]} {
            error "$source:$line_number: duplicate parameter \"$name\""
        }
        # Values are in SI units, so a unit letter (Ro1 17.5kohm) is refused rather than ignored.
        if {[catch {measure::spice_number $value -nounits} result]} {
            error "$source:$line_number: $name: $result"
        }
        dict set params $name $result
    }
    return [check_params $params $source]
}

proc compensation::read_params {path} {
    return [parse_params [measure::read_file $path "parameter file"] $path]
}

# POLYNOMIALS
# Coefficients in ascending powers of s.

proc compensation::poly_trim {p} {
    while {[llength $p] > 1 && [lindex $p end] == 0} {
        set p [lrange $p 0 end-1]
    }
    return $p
}

proc compensation::poly_add {p q} {
    set result {}
    foreach a $p b $q {
        if {$a eq ""} {set a 0.0}
        if {$b eq ""} {set b 0.0}
        lappend result [expr {$a + $b}]
    }
    return [poly_trim $result]
}

proc compensation::poly_scale {p factor} {
    set result {}
    foreach a $p {
        lappend result [expr {$a * $factor}]
    }
    return [poly_trim $result]
}

proc compensation::poly_sub {p q} {
    return [poly_add $p [poly_scale $q -1.0]]
}

proc compensation::poly_mul {p q} {
    set result [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    set i 0
    foreach a $p {
        if {$a != 0} {
            set j 0
            foreach b $q {
                lset result [expr {$i + $j}] [expr {[lindex $result [expr {$i + $j}]] + $a * $b}]
                incr j
            }
        }
        incr i
    }
    return [poly_trim $result]
}

proc compensation::poly_is_zero {p} {
    foreach a $p {
        if {$a != 0} {return 0}
    }
    return 1
}

proc compensation::poly_eval {p s} {
    set value {0.0 0.0}
    foreach a [lreverse $p] {
        set value [cadd [cmul $value $s] [list $a 0.0]]
    }
    return $value
}

# Laplace expansion along the first row; a 5 by 5 matrix costs 120 products.
proc compensation::poly_det {matrix} {
    set size [llength $matrix]
    if {$size == 1} {
        return [lindex $matrix 0 0]
    }
    set result {0.0}
    set lower [lrange $matrix 1 end]
    for {set column 0} {$column < $size} {incr column} {
        set entry [lindex $matrix 0 $column]
        if {[poly_is_zero $entry]} {
            continue
        }
        set minor {}
        foreach row $lower {
            lappend minor [lreplace $row $column $column]
        }
        set term [poly_mul $entry [poly_det $minor]]
        if {$column % 2} {
            set result [poly_sub $result $term]
        } else {
            set result [poly_add $result $term]
        }
    }
    return $result
}

# ROOTS
# Aberth iteration on the frequency-scaled polynomial. Starting radii come from
# the upper convex hull of log|c_k|, which keeps roots that lie many decades
# apart from converging onto each other.

proc compensation::hull_radii {coefficients} {
    set points {}
    set k 0
    foreach c $coefficients {
        if {$c != 0} {
            lappend points [list $k [expr {log(abs($c))}]]
        }
        incr k
    }

    set hull {}
    foreach point $points {
        while {[llength $hull] >= 2} {
            lassign [lindex $hull end-1] x1 y1
            lassign [lindex $hull end] x2 y2
            lassign $point x3 y3
            if {($x2 - $x1) * ($y3 - $y1) - ($y2 - $y1) * ($x3 - $x1) >= 0} {
                set hull [lrange $hull 0 end-1]
            } else {
                break
            }
        }
        lappend hull $point
    }

    set radii {}
    for {set i 1} {$i < [llength $hull]} {incr i} {
        lassign [lindex $hull [expr {$i - 1}]] x1 y1
        lassign [lindex $hull $i] x2 y2
        set radius [expr {exp(($y1 - $y2) / double($x2 - $x1))}]
        for {set j $x1} {$j < $x2} {incr j} {
            lappend radii $radius
        }
    }
    return $radii
}

proc compensation::roots {coefficients} {
    variable pi
    variable root_iterations

    set c [poly_trim $coefficients]
    if {[poly_is_zero $c]} {
        error "roots of a zero polynomial"
    }
    set found {}
    while {[llength $c] > 1 && [lindex $c 0] == 0} {
        lappend found {0.0 0.0}
        set c [lrange $c 1 end]
    }
    set degree [expr {[llength $c] - 1}]
    if {$degree == 0} {
        return $found
    }

    # frequency scaling
    set scale [expr {pow(abs([lindex $c 0] / [lindex $c end]), 1.0 / $degree)}]
    set scaled {}
    set factor 1.0
    foreach a $c {
        lappend scaled [expr {$a * $factor}]
        set factor [expr {$factor * $scale}]
    }
    set largest 0.0
    foreach a $scaled {
        set largest [expr {max($largest, abs($a))}]
    }

    # A leading coefficient left over from cancellation is dropped, because it
    # would only add a root far beyond any frequency of interest.
    while {[llength $scaled] > 2 && abs([lindex $scaled end]) < 1e-13 * $largest} {
        set scaled [lrange $scaled 0 end-1]
    }
    set degree [expr {[llength $scaled] - 1}]
    set lead [lindex $scaled end]
    set monic {}
    foreach a $scaled {
        lappend monic [expr {$a / $lead}]
    }
    set derivative {}
    for {set k 1} {$k <= $degree} {incr k} {
        lappend derivative [expr {$k * [lindex $monic $k]}]
    }

    set z {}
    set k 0
    foreach radius [hull_radii $monic] {
        set angle [expr {2.0 * $pi * $k / $degree + 0.4}]
        lappend z [list [expr {$radius * cos($angle)}] [expr {$radius * sin($angle)}]]
        incr k
    }

    set converged 0
    for {set iteration 0} {$iteration < $root_iterations && !$converged} {incr iteration} {
        set worst 0.0
        for {set i 0} {$i < $degree} {incr i} {
            set zi [lindex $z $i]
            set value [poly_eval $monic $zi]
            if {[cabs $value] == 0} {
                continue
            }
            set ratio [cdiv $value [poly_eval $derivative $zi]]
            set sum {0.0 0.0}
            for {set j 0} {$j < $degree} {incr j} {
                if {$j != $i} {
                    set sum [cadd $sum [cdiv {1.0 0.0} [csub $zi [lindex $z $j]]]]
                }
            }
            set step [cdiv $ratio [csub {1.0 0.0} [cmul $ratio $sum]]]
            lset z $i [csub $zi $step]
            set worst [expr {max($worst, [cabs $step] / max([cabs $zi], 1e-300))}]
        }
        if {$worst < 1e-14} {
            set converged 1
        }
    }

    # A repeated root stalls near the square root of the rounding error.
    if {!$converged && $worst > 1e-6} {
        error "root search did not converge in $root_iterations iterations (last step $worst)"
    }

    foreach root $z {
        lassign $root re im
        if {abs($im) < 1e-9 * hypot($re, $im)} {
            set im 0.0
        }
        lappend found [list [expr {$re * $scale}] [expr {$im * $scale}]]
    }
    return $found
}

proc compensation::hz {roots} {
    variable pi
    set result {}
    foreach root $roots {
        lassign $root re im
        lappend result [list [expr {$re / (2.0 * $pi)}] [expr {$im / (2.0 * $pi)}]]
    }
    return [lsort -real -decreasing -index 0 $result]
}

# Damping of every complex pair, taken from its upper member. A right-half-plane
# pair has negative damping. Without a complex pair the minimum is 1.0.
proc compensation::damping {roots} {
    set pairs {}
    foreach root $roots {
        lassign $root re im
        if {$im > 0} {
            set magnitude [expr {hypot($re, $im)}]
            lappend pairs [list $magnitude [expr {-$re / $magnitude}]]
        }
    }
    set minimum 1.0
    foreach pair $pairs {
        set minimum [expr {min($minimum, [lindex $pair 1])}]
    }
    return [dict create pairs [lsort -real -index 0 $pairs] damping_min $minimum \
        complex_pairs [llength $pairs]]
}

# EQUATION 1, CHECKED FORM
# The circuit of figure 2 in "A Low-voltage and Stable Phase Compensation
# Technique to realize an 99 dB, 650 MHz and 1.8 V Three-stage Amplifier"
# (section II), without Cgd and the beta pole. With Y1 = sCm1/(1 + sRm1Cm1),
# Y2 likewise, a1 = G1 + sCo1, a2 = G2 + sCo2 and aL = GL + sCL, the three
# node equations give
#
#   vout/vin = -gm1 [gm2 gmL + a2 gmf + Y2 (gmf - gm2) - a2 Y1 - Y1 Y2]
#            / [a1 a2 aL + Y1 (a2 (a1 + aL + gmf) + gm2 gmL) + Y2 a1 (a2 + aL + gmL)
#               + Y1 Y2 (a1 + a2 + aL + gmL + gmf - gm2)]
#
# and multiplying through by (1 + sRm1Cm1)(1 + sRm2Cm2) gives the coefficients
# below exactly, with no approximation. The printed equation keeps only the
# leading terms for gm Ro >> 1 and first order in Co1 and Co2, and its stored
# text has two conversion errors. Against the leading terms here:
#   s numerator   the feed-forward term Co2 gmf / (gm2 gmL) is missing
#   s2 numerator  "Rm1 (gmf - gm2)^-1" reads (Rm1 (gmf - gm2) - 1), and the
#                 term Co2 (gmf (Rm1 Cm1 + Rm2 Cm2) - Cm1) / (gm2 gmL) is missing
#   a             Co1 Co2 where the text repeats Co2
#   b             Cm1 Cm2 Co1 Co2 (Rm1 + Rm2) + Co1 Co2 CL (Rm1 Cm1 + Rm2 Cm2) missing
#   c             Cm1 Cm2 Co1 + Cm1 Co2 (Co1 + CL) + Cm2 Co1 (Co2 + CL) + Co1 Co2 CL missing
#   d             Cm1 Co2 gmf + Cm2 Co1 gmL missing
# (b, c and d are in units of Ro1 Ro2 RL.) The s3 numerator term and e agree.

proc compensation::equation1 {params} {
    dict with params {}
    set G1 [expr {1.0 / $Ro1}]
    set G2 [expr {1.0 / $Ro2}]
    set GL [expr {1.0 / $RL}]
    set t1 [expr {$Rm1 * $Cm1}]
    set t2 [expr {$Rm2 * $Cm2}]
    set sum [expr {$t1 + $t2}]
    set product [expr {$t1 * $t2}]

    # NUMERATOR
    set K [expr {$gm2 * $gmL + $G2 * $gmf}]
    set n1 [expr {$K * $sum + $Co2 * $gmf + $Cm2 * ($gmf - $gm2) - $Cm1 * $G2}]
    set n2 [expr {$K * $product + $Co2 * $gmf * $sum + $Cm2 * ($gmf - $gm2) * $t1
                  - $Cm1 * $G2 * $t2 - $Cm1 * $Co2 - $Cm1 * $Cm2}]
    set n3 [expr {$Cm1 * $Cm2 * $Co2 * $Rm2 * ($gmf * $Rm1 - 1.0)}]

    # DENOMINATOR
    # a1 a2 aL
    set p0 [expr {$G1 * $G2 * $GL}]
    set p1 [expr {$Co1 * $G2 * $GL + $G1 * $Co2 * $GL + $G1 * $G2 * $CL}]
    set p2 [expr {$Co1 * $Co2 * $GL + $Co1 * $G2 * $CL + $G1 * $Co2 * $CL}]
    set p3 [expr {$Co1 * $Co2 * $CL}]
    # a2 (a1 + aL + gmf) + gm2 gmL
    set h0 [expr {$G1 + $GL + $gmf}]
    set h1 [expr {$Co1 + $CL}]
    set q0 [expr {$G2 * $h0 + $gm2 * $gmL}]
    set q1 [expr {$Co2 * $h0 + $G2 * $h1}]
    set q2 [expr {$Co2 * $h1}]
    # a1 (a2 + aL + gmL)
    set k0 [expr {$G2 + $GL + $gmL}]
    set k1 [expr {$Co2 + $CL}]
    set r0 [expr {$G1 * $k0}]
    set r1 [expr {$Co1 * $k0 + $G1 * $k1}]
    set r2 [expr {$Co1 * $k1}]
    # a1 + a2 + aL + gmL + gmf - gm2
    set u0 [expr {$G1 + $G2 + $GL + $gmL + $gmf - $gm2}]
    set u1 [expr {$Co1 + $Co2 + $CL}]

    set d1 [expr {$p1 + $p0 * $sum + $Cm1 * $q0 + $Cm2 * $r0}]
    set d2 [expr {$p2 + $p1 * $sum + $p0 * $product + $Cm1 * ($q1 + $t2 * $q0)
                  + $Cm2 * ($r1 + $t1 * $r0) + $Cm1 * $Cm2 * $u0}]
    set d3 [expr {$p3 + $p2 * $sum + $p1 * $product + $Cm1 * ($q2 + $t2 * $q1)
                  + $Cm2 * ($r2 + $t1 * $r1) + $Cm1 * $Cm2 * $u1}]
    set d4 [expr {$p3 * $sum + $p2 * $product + $Cm1 * $t2 * $q2 + $Cm2 * $t1 * $r2}]
    set d5 [expr {$p3 * $product}]

    return [dict create \
        gain [expr {-$gm1 * $K / $p0}] \
        numerator [list 1.0 [expr {$n1 / $K}] [expr {$n2 / $K}] [expr {$n3 / $K}]] \
        denominator [list 1.0 [expr {$d1 / $p0}] [expr {$d2 / $p0}] [expr {$d3 / $p0}] \
            [expr {$d4 / $p0}] [expr {$d5 / $p0}]]]
}

proc compensation::equation1_av {params s} {
    set form [equation1 $params]
    set ratio [cdiv [poly_eval [dict get $form numerator] $s] [poly_eval [dict get $form denominator] $s]]
    return [cmul [list [dict get $form gain] 0.0] $ratio]
}

# NODAL FORM
# Unknowns v1, v2 and vout. Every node equation sums the currents leaving the
# node through its elements and sets them equal to the transconductor currents
# driven into it, with vin = 1 (gm1 into v1).

proc compensation::solve {matrix rhs} {
    set size [llength $rhs]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {[cabs [lindex $matrix $row $column]] > [cabs [lindex $matrix $pivot $column]]} {
                set pivot $row
            }
        }
        if {[cabs [lindex $matrix $pivot $column]] == 0} {
            error "singular nodal matrix"
        }
        if {$pivot != $column} {
            set swap [lindex $matrix $pivot]
            lset matrix $pivot [lindex $matrix $column]
            lset matrix $column $swap
            set swap [lindex $rhs $pivot]
            lset rhs $pivot [lindex $rhs $column]
            lset rhs $column $swap
        }
        set diagonal [lindex $matrix $column $column]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [cdiv [lindex $matrix $row $column] $diagonal]
            for {set k $column} {$k < $size} {incr k} {
                lset matrix $row $k [csub [lindex $matrix $row $k] [cmul $factor [lindex $matrix $column $k]]]
            }
            lset rhs $row [csub [lindex $rhs $row] [cmul $factor [lindex $rhs $column]]]
        }
    }
    set x [lrepeat $size {0.0 0.0}]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $rhs $row]
        for {set k [expr {$row + 1}]} {$k < $size} {incr k} {
            set sum [csub $sum [cmul [lindex $matrix $row $k] [lindex $x $k]]]
        }
        lset x $row [cdiv $sum [lindex $matrix $row $row]]
    }
    return $x
}

proc compensation::branch {r c s} {
    if {$c == 0} {
        return {0.0 0.0}
    }
    set sc [cmul $s [list $c 0.0]]
    return [cdiv $sc [cadd {1.0 0.0} [cmul $sc [list $r 0.0]]]]
}

proc compensation::nodal_av {params s} {
    dict with params {}
    set y1 [branch $Rm1 $Cm1 $s]
    set y2 [branch $Rm2 $Cm2 $s]
    set ygd [cmul $s [list $Cgd 0.0]]
    set y2gd [cadd $y2 $ygd]
    set a1 [cadd [list [expr {1.0 / $Ro1}] 0.0] [cmul $s [list $Co1 0.0]]]
    set a2 [cadd [list [expr {1.0 / $Ro2}] 0.0] [cmul $s [list $Co2 0.0]]]
    set aL [cadd [list [expr {1.0 / $RL}] 0.0] [cmul $s [list $CL 0.0]]]

    set matrix [list \
        [list [cadd $a1 $y1] {0.0 0.0} [csub {0.0 0.0} $y1]] \
        [list [list [expr {-$gm2}] 0.0] [cadd $a2 $y2gd] [csub {0.0 0.0} $y2gd]] \
        [list [csub [list $gmf 0.0] $y1] [csub [list $gmL 0.0] $y2gd] [cadd [cadd $aL $y1] $y2gd]]]
    set voltages [solve $matrix [list [list $gm1 0.0] {0.0 0.0} {0.0 0.0}]]
    return [lindex $voltages 2]
}

proc compensation::beta {params s} {
    dict with params {}
    set pole [cadd {1.0 0.0} [cmul $s [list [expr {$Rfb * $Cfb}] 0.0]]]
    return [cdiv [list $beta0 0.0] $pole]
}

# The amplifier inverts (Av(0) < 0), so T = -beta Av is positive at DC and the
# phase margin is 180 degrees plus the phase of T where |T| = 1.
proc compensation::loop_gain {params s} {
    return [csub {0.0 0.0} [cmul [beta $params $s] [nodal_av $params $s]]]
}

# Polynomials of the nodal form. Each Rm-Cm branch gets its own midpoint node,
# so every matrix entry is G + sC. Clearing the branch denominators of the
# three-node matrix instead would put spurious common factors into both
# determinants.
proc compensation::polynomials {params} {
    dict with params {}
    set nodes {v1 v2 vout}
    if {$Rm1 > 0 && $Cm1 > 0} {lappend nodes x1}
    if {$Rm2 > 0 && $Cm2 > 0} {lappend nodes x2}
    set size [llength $nodes]
    set conductance [lrepeat $size [lrepeat $size 0.0]]
    set capacitance $conductance

    set elements [list \
        conductance v1 {} [expr {1.0 / $Ro1}] \
        conductance v2 {} [expr {1.0 / $Ro2}] \
        conductance vout {} [expr {1.0 / $RL}] \
        capacitance v1 {} $Co1 \
        capacitance v2 {} $Co2 \
        capacitance vout {} $CL \
        capacitance v2 vout $Cgd]
    if {"x1" in $nodes} {
        lappend elements conductance v1 x1 [expr {1.0 / $Rm1}] capacitance x1 vout $Cm1
    } else {
        lappend elements capacitance v1 vout $Cm1
    }
    if {"x2" in $nodes} {
        lappend elements conductance v2 x2 [expr {1.0 / $Rm2}] capacitance x2 vout $Cm2
    } else {
        lappend elements capacitance v2 vout $Cm2
    }
    foreach {kind a b value} $elements {
        set i [lsearch $nodes $a]
        set j [lsearch $nodes $b]
        lset $kind $i $i [expr {[lindex [set $kind] $i $i] + $value}]
        if {$j >= 0} {
            lset $kind $j $j [expr {[lindex [set $kind] $j $j] + $value}]
            lset $kind $i $j [expr {[lindex [set $kind] $i $j] - $value}]
            lset $kind $j $i [expr {[lindex [set $kind] $j $i] - $value}]
        }
    }

    # transconductors: output node, controlling node, current into the output per volt
    foreach {out control gain} [list v2 v1 $gm2 vout v2 [expr {-$gmL}] vout v1 [expr {-$gmf}]] {
        set i [lsearch $nodes $out]
        set j [lsearch $nodes $control]
        lset conductance $i $j [expr {[lindex $conductance $i $j] - $gain}]
    }

    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set row {}
        for {set j 0} {$j < $size} {incr j} {
            lappend row [poly_trim [list [lindex $conductance $i $j] [lindex $capacitance $i $j]]]
        }
        lappend matrix $row
    }
    set denominator [poly_det $matrix]

    set output [lsearch $nodes vout]
    set replaced $matrix
    for {set i 0} {$i < $size} {incr i} {
        lset replaced $i $output [expr {$i == 0 ? [list $gm1] : {0.0}}]
    }
    set numerator [poly_det $replaced]

    set feedback [poly_trim [list 1.0 [expr {$Rfb * $Cfb}]]]
    set loop_denominator [poly_mul $feedback $denominator]
    set loop_numerator [poly_scale $numerator [expr {-$beta0}]]
    return [dict create \
        numerator $numerator \
        denominator $denominator \
        loop_numerator $loop_numerator \
        loop_denominator $loop_denominator \
        characteristic [poly_add $loop_denominator $loop_numerator]]
}

# MARGINS

proc compensation::wrap {angle} {
    variable pi
    while {$angle > $pi} {set angle [expr {$angle - 2.0 * $pi}]}
    while {$angle <= -$pi} {set angle [expr {$angle + 2.0 * $pi}]}
    return $angle
}

# Crossings of |T| = 1 and of phase -180 (mod 360) on a log grid, each refined
# by bisection. The reported unity-gain frequency is the last crossing and the
# phase margin the worst over all crossings. The gain margin is taken at the
# phase crossovers above the unity-gain frequency.
proc compensation::margins {command {start_hz ""} {stop_hz ""}} {
    variable pi
    variable grid_start_hz
    variable grid_stop_hz
    variable points_per_decade
    variable bisections
    if {$start_hz eq ""} {set start_hz $grid_start_hz}
    if {$stop_hz eq ""} {set stop_hz $grid_stop_hz}

    set decades [expr {log10($stop_hz / $start_hz)}]
    set count [expr {int(ceil($decades * $points_per_decade))}]
    set frequencies {}
    set magnitudes {}
    set values {}
    set phases {}
    set phase 0.0
    for {set i 0} {$i <= $count} {incr i} {
        set f [expr {$start_hz * pow(10.0, $decades * $i / $count)}]
        set t [{*}$command $f]
        if {$i == 0} {
            set phase [carg $t]
        } else {
            set phase [expr {$phase + [wrap [expr {[carg $t] - [carg [lindex $values end]]}]]}]
        }
        lappend frequencies $f
        lappend values $t
        lappend magnitudes [cabs $t]
        lappend phases $phase
    }

    set crossings {}
    set crossovers {}
    for {set i 1} {$i <= $count} {incr i} {
        set low [lindex $frequencies [expr {$i - 1}]]
        set high [lindex $frequencies $i]
        set m0 [lindex $magnitudes [expr {$i - 1}]]
        set m1 [lindex $magnitudes $i]
        set base_phase [lindex $phases [expr {$i - 1}]]
        set base_arg [carg [lindex $values [expr {$i - 1}]]]

        if {($m0 - 1.0) * ($m1 - 1.0) < 0 || ($m1 == 1.0 && $m0 != 1.0)} {
            set a $low
            set b $high
            set above [expr {$m0 > 1.0}]
            for {set k 0} {$k < $bisections} {incr k} {
                set middle [expr {sqrt($a * $b)}]
                if {([cabs [{*}$command $middle]] > 1.0) == $above} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            set f [expr {sqrt($a * $b)}]
            set angle [expr {$base_phase + [wrap [expr {[carg [{*}$command $f]] - $base_arg}]]}]
            lappend crossings [list $f [expr {180.0 + $angle * 180.0 / $pi}]]
        }

        # phase crossover at -180 - 360 n
        set p0 [expr {[lindex $phases [expr {$i - 1}]] * 180.0 / $pi + 180.0}]
        set p1 [expr {[lindex $phases $i] * 180.0 / $pi + 180.0}]
        if {floor($p0 / 360.0) != floor($p1 / 360.0)} {
            set level [expr {360.0 * max(floor($p0 / 360.0), floor($p1 / 360.0))}]
            set a $low
            set b $high
            set rising [expr {$p1 > $p0}]
            for {set k 0} {$k < $bisections} {incr k} {
                set middle [expr {sqrt($a * $b)}]
                set angle [expr {($base_phase + [wrap [expr {[carg [{*}$command $middle]] - $base_arg}]]) * 180.0 / $pi + 180.0}]
                if {($angle < $level) == $rising} {
                    set a $middle
                } else {
                    set b $middle
                }
            }
            set f [expr {sqrt($a * $b)}]
            lappend crossovers [list $f [cabs [{*}$command $f]]]
        }
    }

    set result [dict create crossings $crossings ugf_hz "" pm_deg "" gm_db "" phase_crossover_hz ""]
    if {[llength $crossings] > 0} {
        set ugf [lindex $crossings end 0]
        set worst [lindex [lsort -real -index 1 $crossings] 0 1]
        dict set result ugf_hz $ugf
        dict set result pm_deg $worst
        set largest ""
        foreach crossover $crossovers {
            lassign $crossover f magnitude
            if {$f > $ugf && ($largest eq "" || $magnitude > [lindex $largest 1])} {
                set largest $crossover
            }
        }
        if {$largest ne ""} {
            dict set result phase_crossover_hz [lindex $largest 0]
            dict set result gm_db [expr {-20.0 * log10([lindex $largest 1])}]
        }
    }
    return $result
}

proc compensation::loop_at_hz {params f} {
    variable pi
    return [loop_gain $params [list 0.0 [expr {2.0 * $pi * $f}]]]
}

proc compensation::analyse {params} {
    set polynomials [polynomials $params]
    set dc_loop [expr {[lindex [dict get $polynomials loop_numerator] 0] / [lindex [dict get $polynomials loop_denominator] 0]}]
    if {$dc_loop <= 0} {
        error "loop gain at DC is not positive ($dc_loop)"
    }
    set analysis [margins [list [namespace current]::loop_at_hz $params]]
    set closed [roots [dict get $polynomials characteristic]]
    set damping [damping $closed]
    dict set analysis dc_gain_db [expr {20.0 * log10($dc_loop)}]
    dict set analysis poles_hz [hz [roots [dict get $polynomials loop_denominator]]]
    dict set analysis zeros_hz [hz [roots [dict get $polynomials loop_numerator]]]
    dict set analysis closed_loop_poles_hz [hz $closed]
    dict set analysis pairs [hz_pairs [dict get $damping pairs]]
    dict set analysis damping_min [dict get $damping damping_min]
    dict set analysis complex_pairs [dict get $damping complex_pairs]
    return $analysis
}

proc compensation::hz_pairs {pairs} {
    variable pi
    set result {}
    foreach pair $pairs {
        lassign $pair magnitude damping
        lappend result [list [expr {$magnitude / (2.0 * $pi)}] $damping]
    }
    return $result
}

# AC LOOP RESULT
# Three columns per line: frequency in Hz, real and imaginary part of T.

proc compensation::read_ac {path} {
    set text [measure::read_file $path "loop result"]
    set points {}
    set previous ""
    foreach {line_number fields} [records $text $path 3 "frequency real imag"] {
        set values {}
        foreach field $fields {
            if {![regexp {^[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?$} $field]} {
                error "$path:$line_number: not a number: \"$field\""
            }
            scan $field %g value
            if {abs($value) == Inf} {
                error "$path:$line_number: out of range: \"$field\""
            }
            lappend values $value
        }
        lassign $values f re im
        if {$f <= 0} {
            error "$path:$line_number: frequency must be above zero"
        }
        if {$previous ne "" && $f <= $previous} {
            error "$path:$line_number: frequency does not increase"
        }
        set previous $f
        lappend points [list $f $re $im]
    }
    if {[llength $points] < 20} {
        error "$path: [llength $points] points, at least 20 are needed"
    }
    return $points
}

# The loop bench's margins, found by the same code as the loop bench's phase-margin row.
proc compensation::ac_margins {path} {
    measure::margins [lmap point [read_ac $path] {
        lassign $point f re im
        list $f [list $re $im]
    }]
}

proc compensation::compare {params path} {
    set model [analyse $params]
    if {[dict get $model ugf_hz] eq ""} {
        error "the model's |T| never crosses 1"
    }
    set measured [ac_margins $path]
    set pm_script [dict get $model pm_deg]
    set pm_ac [dict get $measured phase_margin_deg]
    set ugf_script [dict get $model ugf_hz]
    set ugf_ac [dict get $measured ugf_hz]
    return [dict create \
        pm_difference_deg [expr {abs($pm_script - $pm_ac)}] \
        ugf_difference_pct [expr {100.0 * abs($ugf_script - $ugf_ac) / $ugf_ac}] \
        damping_min [dict get $model damping_min] \
        complex_pairs [dict get $model complex_pairs] \
        pm_script_deg $pm_script \
        pm_ac_deg $pm_ac \
        ugf_script_hz $ugf_script \
        ugf_ac_hz $ugf_ac]
}

# ZERO PLACEMENT
# Section II of the paper, at no load. Rm2 keeps the third and fourth poles real,
#   (Co2 + CL + Co2 gmf Rm2)^2 >= 4 CL Co2 Rm2 G,  G = gmf + gmL - gm2 + gm2 gmL Rm2,
# which is CL >= 4 Co2 Rm2 G when CL dominates. Rm2 is set to a fraction of the
# largest value that meets it, over the placement point and every bound case
# (the 5 mA case has the largest gmL). Cm1 = beta0 gm1 / (2 pi ugf). Rm1 and Cm2
# then make the second-order zero polynomial equal to the product of the second
# pole and the slower real pole, which with x = (gmf - gm2) / (gm2 gmL) solves to
#   Cm1 Rm1 = Cm2 / gm2 + tau3
#   Cm1 (Rm1 (Rm2 + x) - 1 / (gm2 gmL)) = (Rm2 + x + 1 / gm2) tau3
# Co1 and Cgd are left out here; the nodal form shows their effect.

proc compensation::rm2_bound {params} {
    dict with params {}
    set g0 [expr {$gmf + $gmL - $gm2}]
    set a [expr {$Co2 * $Co2 * $gmf * $gmf - 4.0 * $CL * $Co2 * $gm2 * $gmL}]
    set b [expr {2.0 * ($Co2 + $CL) * $Co2 * $gmf - 4.0 * $CL * $Co2 * $g0}]
    set c [expr {($Co2 + $CL) * ($Co2 + $CL)}]
    set candidates {}
    if {$a == 0} {
        if {$b < 0} {lappend candidates [expr {-$c / $b}]}
    } else {
        set discriminant [expr {$b * $b - 4.0 * $a * $c}]
        if {$discriminant >= 0} {
            foreach sign {-1.0 1.0} {
                set root [expr {(-$b + $sign * sqrt($discriminant)) / (2.0 * $a)}]
                if {$root > 0} {lappend candidates $root}
            }
        }
    }
    if {[llength $candidates] == 0} {
        return ""
    }
    return [tcl::mathfunc::min {*}$candidates]
}

proc compensation::place {params target_ugf args} {
    variable pi
    set options [dict create -fraction 0.5 -rm2 "" -bound {}]
    if {[llength $args] % 2} {
        error "option \"[lindex $args end]\" has no value"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "unknown option \"$option\", expected -fraction, -rm2 or -bound"
        }
        dict set options $option $value
    }
    if {![string is double -strict $target_ugf] || $target_ugf <= 0} {
        error "target unity-gain frequency must be a number above zero: \"$target_ugf\""
    }
    set fraction [dict get $options -fraction]
    if {![string is double -strict $fraction] || $fraction <= 0 || $fraction > 1} {
        error "-fraction must lie in (0, 1]: \"$fraction\""
    }

    set bound ""
    foreach case [list $params {*}[dict get $options -bound]] {
        set limit [rm2_bound $case]
        if {$limit ne "" && ($bound eq "" || $limit < $bound)} {
            set bound $limit
        }
    }
    foreach name {gm1 gm2 gmL gmf Co2 CL beta0} {
        set $name [dict get $params $name]
    }
    if {$gm2 == 0 || $gmL == 0} {
        error "placement needs gm2 and gmL above zero"
    }
    if {[dict get $options -rm2] ne ""} {
        set Rm2 [dict get $options -rm2]
        if {$bound ne "" && $Rm2 > $bound} {
            error "Rm2 = $Rm2 makes the third and fourth poles complex (bound $bound)"
        }
    } elseif {$bound eq ""} {
        error "the real-pole condition sets no bound on Rm2 here; give -rm2"
    } else {
        set Rm2 [expr {$fraction * $bound}]
    }

    set Cm1 [expr {$beta0 * $gm1 / (2.0 * $pi * $target_ugf)}]
    set G [expr {$gmf + $gmL - $gm2 + $gm2 * $gmL * $Rm2}]
    set alpha [expr {($Co2 + $CL + $Co2 * $gmf * $Rm2) / $G}]
    set beta2 [expr {$CL * $Co2 * $Rm2 / $G}]
    set root [expr {sqrt(max(0.0, $alpha * $alpha - 4.0 * $beta2))}]
    set tau3 [expr {($alpha + $root) / 2.0}]
    set tau4 [expr {($alpha - $root) / 2.0}]

    set x [expr {($gmf - $gm2) / ($gm2 * $gmL)}]
    if {$Rm2 + $x <= 0} {
        error "Rm2 + (gmf - gm2) / (gm2 gmL) is not positive, so no zero placement exists"
    }
    set Rm1 [expr {(($Rm2 + $x + 1.0 / $gm2) * $tau3 / $Cm1 + 1.0 / ($gm2 * $gmL)) / ($Rm2 + $x)}]
    set Cm2 [expr {$gm2 * ($Cm1 * $Rm1 - $tau3)}]
    if {$Cm2 <= 0} {
        error "placement gives Cm2 = $Cm2, not above zero"
    }
    set tau2 [expr {$Cm2 * ($Rm2 + $x + 1.0 / $gm2)}]
    set fourth_hz [expr {$tau4 > 0 ? 1.0 / (2.0 * $pi * $tau4) : Inf}]

    return [dict create \
        Rm1 $Rm1 Cm1 $Cm1 Rm2 $Rm2 Cm2 $Cm2 \
        rm2_bound $bound \
        second_pole_hz [expr {1.0 / (2.0 * $pi * $tau2)}] \
        third_pole_hz [expr {1.0 / (2.0 * $pi * $tau3)}] \
        fourth_pole_hz $fourth_hz \
        fourth_pole_ratio [expr {$fourth_hz / $target_ugf}] \
        zero_polynomial [list 1.0 [expr {$Cm1 * $Rm1 + $Cm2 * ($Rm2 + $x)}] \
            [expr {$Cm1 * $Cm2 * ($Rm1 * ($Rm2 + $x) - 1.0 / ($gm2 * $gmL))}]] \
        pole_polynomial [list 1.0 [expr {$tau2 + $tau3}] [expr {$tau2 * $tau3}]]]
}

# COMMAND LINE

proc compensation::figure {name value} {
    if {$value eq ""} {
        puts "# $name: none in range"
    } else {
        puts [format "%s = %.6g" $name $value]
    }
}

proc compensation::root_lines {title roots} {
    puts "$title (Hz)"
    if {[llength $roots] == 0} {
        puts "  none"
    }
    foreach root $roots {
        lassign $root re im
        if {$im < 0} {
            continue
        }
        if {$im == 0} {
            puts [format "  %12.4e" $re]
        } else {
            puts [format "  %12.4e +/- j%.4e  (|p| %.4e, damping %.4f)" $re $im \
                [expr {hypot($re, $im)}] [expr {-$re / hypot($re, $im)}]]
        }
    }
}

proc compensation::report {path} {
    set analysis [analyse [read_params $path]]
    puts "== $path"
    figure dc_gain_db [dict get $analysis dc_gain_db]
    figure ugf_hz [dict get $analysis ugf_hz]
    figure phase_margin_deg [dict get $analysis pm_deg]
    figure gain_margin_db [dict get $analysis gm_db]
    figure phase_crossover_hz [dict get $analysis phase_crossover_hz]
    figure damping_min [dict get $analysis damping_min]
    if {[dict get $analysis complex_pairs] == 0} {
        puts "# no complex closed-loop pair, so damping_min is 1.0"
    }
    root_lines "loop poles" [dict get $analysis poles_hz]
    root_lines "loop zeros" [dict get $analysis zeros_hz]
    root_lines "closed-loop poles" [dict get $analysis closed_loop_poles_hz]
}

proc compensation::usage {} {
    return "usage: compensation.tcl report PARAMS...\n\
       compensation.tcl compare PARAMS ACFILE\n\
       compensation.tcl place PARAMS TARGET_UGF_HZ ?-rm2 OHMS? ?-fraction F? ?BOUND_PARAMS...?"
}

proc compensation::main {arguments} {
    set command [lindex $arguments 0]
    set rest [lrange $arguments 1 end]
    if {[catch {
        switch -- $command {
            report {
                if {[llength $rest] == 0} {error [usage]}
                foreach path $rest {
                    report $path
                }
            }
            compare {
                if {[llength $rest] != 2} {error [usage]}
                set result [compare [read_params [lindex $rest 0]] [lindex $rest 1]]
                foreach name {pm_difference_deg ugf_difference_pct damping_min
                              pm_script_deg pm_ac_deg ugf_script_hz ugf_ac_hz} {
                    figure $name [dict get $result $name]
                }
                if {[dict get $result complex_pairs] == 0} {
                    puts "# no complex closed-loop pair, so damping_min is 1.0"
                }
            }
            place {
                if {[llength $rest] < 2} {error [usage]}
                set params [read_params [lindex $rest 0]]
                set options {}
                set bounds {}
                set remaining [lrange $rest 2 end]
                while {[llength $remaining] > 0} {
                    set remaining [lassign $remaining word]
                    if {$word in {-rm2 -fraction}} {
                        if {[llength $remaining] == 0} {error "option \"$word\" has no value"}
                        set remaining [lassign $remaining value]
                        lappend options $word [measure::spice_number $value -nounits]
                    } else {
                        lappend bounds [read_params $word]
                    }
                }
                set target [measure::spice_number [lindex $rest 1] -nounits]
                set placed [place $params $target -bound $bounds {*}$options]
                foreach name {Rm1 Cm1 Rm2 Cm2 rm2_bound second_pole_hz third_pole_hz
                              fourth_pole_hz fourth_pole_ratio} {
                    figure $name [dict get $placed $name]
                }
                set analysis [analyse [dict merge $params [dict filter $placed key Rm1 Cm1 Rm2 Cm2]]]
                puts "# nodal form with the placed values"
                figure ugf_hz [dict get $analysis ugf_hz]
                figure phase_margin_deg [dict get $analysis pm_deg]
                figure damping_min [dict get $analysis damping_min]
            }
            default {
                error [usage]
            }
        }
    } message]} {
        puts stderr "compensation: $message"
        return 1
    }
    return 0
}

package provide compensation 1.0

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [compensation::main $::argv]
}
