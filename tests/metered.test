package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root benches metered_top.tcl]

# A small top level with every metered block, one block for the rest, a parameter after a
# subcircuit name and a block off vin.
set top {* top
.subckt kholdo vin vss vout tap
xshift en dvdd vin vss en_h kholdo_level_shifter
xuvlo vin vss vref low_vin kholdo_uvlo
xbias vin vss off pbias kholdo_bias scale=1
xcore vin vss pbias v1 v2 vout kholdo_core
xpass vin v2 vout sense kholdo_pass
xlimit vin vss pbias sense v2 kholdo_current_limit
xdivider vout tap vss kholdo_divider
cwire_v2 v2 vss 40f
.ends
}

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test metered-1 {every supply pin and the sense pin go through a meter of their own} -body {
    lines_of [metered::rewrite $top] {^(x|\.subckt)}
} -result {{.subckt kholdo_metered vin vss vout tap} {xshift en dvdd metered_rest vss en_h kholdo_level_shifter} {xuvlo metered_lockout vss vref low_vin kholdo_uvlo} {xbias metered_bias vss off pbias kholdo_bias scale=1} {xcore metered_core vss pbias v1 v2 vout kholdo_core} {xpass metered_pass v2 vout metered_sense kholdo_pass} {xlimit metered_limit vss pbias sense v2 kholdo_current_limit} {xdivider vout tap vss kholdo_divider}}

test metered-2 {each meter lies between the net and the pin, so it reads the current into the pin} -body {
    lsort [lines_of [metered::rewrite $top] {^v}]
} -result {{vmeter_bias vin metered_bias 0} {vmeter_core vin metered_core 0} {vmeter_limit vin metered_limit 0} {vmeter_lockout vin metered_lockout 0} {vmeter_pass vin metered_pass 0} {vmeter_rest vin metered_rest 0} {vmeter_sense sense metered_sense 0}}

test metered-3 {a capacitor on vin is counted with the rest} -body {
    lines_of [metered::rewrite [string map {"cwire_v2 v2" "cwire_vin vin"} $top]] {^cwire}
} -result {{cwire_vin metered_rest vss 40f}}

test metered-4 {a missing block, a source on vin, a continued line and a missing subcircuit fail} -body {
    list [catch {metered::rewrite [string map {"xuvlo vin" "xlockout vin"} $top]} missing] $missing \
        [catch {metered::rewrite [string map {"cwire_v2 v2" "vextra vin"} $top]} source] $source \
        [catch {metered::rewrite [string map {"vref low_vin" "vref\n+ low_vin"} $top]}] \
        [catch {metered::rewrite [string map {".subckt kholdo " ".subckt other "} $top]} absent] $absent
} -result {1 {metered: kholdo has no instance xuvlo with a pin on vin} 1 {metered: vextra on vin is neither an instance nor a passive} 1 1 {metered: no subcircuit kholdo}}

test metered-5 {with every block metered on its own, the rest has no meter and is refused} -body {
    metered::rewrite [string map {"xshift en dvdd vin" "xshift en dvdd dvdd"} $top]
} -returnCodes error -match glob -result {*bench reads one named rest}

test metered-6 {in the regulator's own top level no element is left on vin} -body {
    set channel [open [file join $root spice kholdo.spice] r]
    set text [metered::rewrite [read $channel]]
    close $channel
    set left {}
    foreach line [split $text \n] {
        if {[regexp {^[xrcl]} $line] && "vin" in [lrange $line 1 end]} { lappend left $line }
    }
    list [llength [lines_of $text {^vmeter_}]] $left
} -result {7 {}}

cleanupTests
