package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set generators [file join $root schematic generate]
set cells {level_shifter mode_logic test_switches}

proc generate {cell args} {
    set status [catch {exec [info nameofexecutable] [file join $::generators sch_$cell.tcl] {*}$args 2>@1} output]
    list $status $output
}

proc slurp {path} {
    set channel [open $path rb]
    set bytes [read $channel]
    close $channel
    return $bytes
}

set output [makeDirectory schematics_generated]

# GENERATED AGAINST COMMITTED

foreach cell $cells {
    test generate-$cell "sch_$cell.tcl writes the committed kholdo_$cell.sch byte for byte" -body {
        set target [file join $output kholdo_$cell.sch]
        file delete $target
        list [generate $cell $output] \
            [expr {[slurp $target] eq [slurp [file join $root schematic kholdo_$cell.sch]]}]
    } -result {{0 {}} 1}
}

test generate-name {each schematic names its own generator} -body {
    lmap cell $cells {
        set line "\nT {Typed out by schematic/generate/sch_$cell.tcl; edit the script, not this file.}"
        expr {[string first $line [slurp [file join $root schematic kholdo_$cell.sch]]] > 0}
    }
} -result {1 1 1}

# BAD ARGUMENTS

test arguments-1 {a missing output folder is refused and nothing is written} -body {
    set missing [file join $output no_such_folder]
    list {*}[generate level_shifter $missing] [file exists $missing]
} -match glob -result {1 {*no output folder*no_such_folder*} 0}

test arguments-2 {no argument, two arguments and a file for a folder are refused} -body {
    set file [makeFile {} schematics_not_a_folder]
    list [lindex [generate mode_logic] 0] [lindex [generate mode_logic $output $output] 0] \
        [generate test_switches $file]
} -match glob -result {1 1 {1 {*no output folder*}}}

test arguments-3 {the usage names the output folder} -body {
    generate mode_logic
} -match glob -result {1 {*usage: tclsh sch_mode_logic.tcl OUTPUT_FOLDER*}}

removeDirectory schematics_generated
cleanupTests
