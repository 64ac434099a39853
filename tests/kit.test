package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

# The kit's rppd must make thermal noise in .noise, or the divider's line of the noise budget is lost.
test rppd_noise-1 {a divider unit of rppd makes 4kTR noise} -body {
    set deck [file join [temporaryDirectory] rppd_noise.sp]
    set channel [open [file join $root tests cases rppd_noise.sp] r]
    set text [read $channel]
    close $channel
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerRES.lib]
    set channel [open $deck w]
    puts -nonewline $channel [string map [list @RESLIB@ $library] $text]
    close $channel
    # ngspice loads the kit's compact models from a .spiceinit in the folder it runs in
    set spiceinit [file join [temporaryDirectory] .spiceinit]
    set channel [open $spiceinit w]
    puts $channel "osdi [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi r3_cmc.osdi]"
    close $channel
    set output [exec sh -c "cd '[temporaryDirectory]' && ngspice -b rppd_noise.sp" 2>@1]
    if {![regexp -line {^density = (\S+)$} $output -> density]} {
        error "no density in: $output"
    }
    # 29.3 kohm from the kit's sheet and head resistance, at 300.15 K
    set expected [expr {sqrt(4 * 1.380649e-23 * 300.15 * 29.3e3)}]
    expr {abs($density / $expected - 1) < 0.02}
} -cleanup {
    file delete -force [file join [temporaryDirectory] rppd_noise.sp] [file join [temporaryDirectory] .spiceinit]
} -result 1

cleanupTests
