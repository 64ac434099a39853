package require tcltest 2.5
namespace import ::tcltest::*

set here [pwd]
cd [file dirname [file dirname [file normalize [info script]]]]
source design/compensation_bench.tcl
cd $here

# Admittances of a known model, in the sign of the current drawn from each holding source.
proc known_admittances {p} {
    set omega [expr {2 * acos(-1) * $bench::high_hz}]
    set y {}
    foreach band {low high} {
        set w [expr {$band eq "low" ? 0.0 : $omega}]
        foreach port {v1 v2 vout fb tap} {
            foreach drive {v1 v2 vout fb tap} {
                dict set y $band $port $drive {0.0 0.0}
            }
        }
        dict with p {
            dict set y $band v1 fb [list [expr {-$gm1}] 0.0]
            dict set y $band v1 v1 [list [expr {1.0 / $Ro1}] [expr {$w * $Co1}]]
            dict set y $band v2 v1 [list [expr {-$gm2}] 0.0]
            dict set y $band v2 v2 [list [expr {1.0 / $Ro2}] [expr {$w * ($Co2 + $Cgd)}]]
            dict set y $band v2 vout [list 0.0 [expr {-$w * $Cgd}]]
            dict set y $band vout v2 [list $gmL [expr {-$w * $Cgd}]]
            dict set y $band vout v1 [list $gmf 0.0]
            dict set y $band vout vout [list [expr {1.0 / $RL}] [expr {$w * ($CL + $Cgd)}]]
            dict set y $band fb fb [list 0.0 [expr {$w * $Cfb}]]
            dict set y $band tap tap [list $Rfb 0.0]
            dict set y $band tap vout [list $beta0 0.0]
        }
    }
    return $y
}

set model {gm1 180e-6 gm2 70e-6 gmL 1.1e-3 gmf 0.27e-3 Ro1 2.3e6 Ro2 3.8e6 RL 46e3
           Co1 1.0e-12 Co2 1.0e-12 CL 100e-12 Cgd 0.13e-12 Cfb 0.45e-12 Rfb 14.7e3 beta0 0.5}
set network {Rm1 840.0 Cm1 34e-12 Rm2 1100.0 Cm2 9.6e-12}

test model_parameters-1 {every model value comes back from its admittances} -body {
    set p [bench::model_parameters [known_admittances $model] $network]
    set wrong {}
    dict for {name value} [dict merge $model $network] {
        if {abs([dict get $p $name] - $value) > 1e-6 * abs($value)} {
            lappend wrong $name [dict get $p $name] $value
        }
    }
    set wrong
} -result {}

test model_parameters-2 {a second stage of the wrong sign is refused} -body {
    set y [known_admittances [dict replace $model gm2 -70e-6]]
    bench::model_parameters $y $network
} -returnCodes error -match glob -result {*gm2 came out as -7*}

test worst-1 {the worst of unequal loads is taken whichever comes first} -body {
    set a {pm_difference_deg 1.5 ugf_difference_pct 0.2 damping_min 0.9}
    set b {pm_difference_deg 0.4 ugf_difference_pct 3.0 damping_min 0.55}
    list [bench::worst [list $a $b]] [bench::worst [list $b $a]]
} -result {{pm_difference_deg 1.5 ugf_difference_pct 3.0 damping_min 0.55} {pm_difference_deg 1.5 ugf_difference_pct 3.0 damping_min 0.55}}

test open_levels-1 {the copies without the network keep every other instance} -body {
    set text [bench::open_levels]
    list [regexp -line {^xcompensation } $text] [regexp -line {^\.subckt kholdo_open .* v1 v2$} $text] [regexp -line {^xcore .* kholdo_core_open$} $text] [regexp -line {^xfeedforward } $text]
} -result {0 1 1 1}

test ngspice-1 {a run whose operating point came from the transient fallback is refused} -body {
    set dir [file join [temporaryDirectory] fallback]
    file mkdir $dir
    set deck [measure::read_file [file join $::root tests cases transient_fallback.sp] "test deck"]
    set refused [catch {bench::ngspice $dir fallback $deck} message]
    set normal [catch {bench::ngspice $dir normal [regsub -line {^\.option .*$} $deck {}]}]
    file delete -force $dir
    list $refused [string match "*: fallback: measure: the operating point came from ngspice's transient fallback*" $message] $normal
} -result {1 1 0}

test env-1 {a missing simulator setting fails} -body {
    unset -nocomplain ::env(SIGNOFF_HEADER)
    bench::env SIGNOFF_HEADER
} -returnCodes error -result {command bench: SIGNOFF_HEADER is not set}

cleanupTests
