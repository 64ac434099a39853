package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] design crossings_table.tcl]

proc write_file {name text} {
    set path [makeFile {} $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set limits_file [write_file limits.toml {kind = "models"

[[corner]]
name = "tt"
vdd = 3.0

[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 250

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 50
at = {iload = [1e-4, 5e-3]}

[[bench]]
name = "loop"
max = 7
}]
set rows_file [write_file rows.toml {[[spec]]
name = "line_step_low"
min = 1.08

[[spec]]
name = "line_step_high"
max = 1.32
}]

# LIMITS

test limits-1 {min and max come from the spec tables of every file, and a bench table adds none} -body {
    crossings::limits [list $limits_file $rows_file]
} -result {undershoot {{} 250} phase_margin {50 {}} line_step_low {1.08 {}} line_step_high {{} 1.32}}

test limits-2 {a missing file fails} -body {
    crossings::limits [list [file join [temporaryDirectory] absent.toml]]
} -returnCodes error -match glob -result {measure: no file *}

test limits-3 {a limit that is not a number fails} -body {
    crossings::limits [list [write_file bad.toml "\[\[spec\]\]\nname = \"x\"\nmax = \"high\"\n"]]
} -returnCodes error -match glob -result {*cannot read "max = "high""}

# VERDICTS

test verdict-1 {each side of a max, and of a min} -body {
    list [crossings::verdict 249.9 {} 250] [crossings::verdict 250.1 {} 250] \
        [crossings::verdict 50.1 50 {}] [crossings::verdict 49.9 50 {}]
} -result {met missed met missed}

test verdict-2 {a run with no figure is not measured} -body {
    crossings::verdict {} 1.08 {}
} -result {not measured}

# TABLE

set limits [crossings::limits [list $limits_file $rows_file]]

test table-1 {one line a run, judged against its own row} -body {
    set csv [write_file values.csv "row,where,value,unit,netlist\nundershoot,ss_hot_vin_3v6,129.57,mV,schematic\nphase_margin,tt_cold iload=0.005,48.5,deg,schematic\nline_step_high,tt_hot iload=0,1.2527,V,schematic\n"]
    lrange [split [crossings::table $csv $limits] \n] 2 4
} -result {{| undershoot | ss_hot_vin_3v6 | 129.57 | mV | at most 250 | met |} {| phase_margin | tt_cold iload=0.005 | 48.5 | deg | at least 50 | missed |} {| line_step_high | tt_hot iload=0 | 1.2527 | V | at most 1.32 | met |}}

test table-2 {a garbled line fails} -body {
    crossings::table [write_file garbled.csv "row,where,value,unit,netlist\nundershoot,tt,129.57\n"] $limits
} -returnCodes error -match glob -result {*cannot read "undershoot,tt,129.57"}

test table-3 {a row with no limit fails} -body {
    crossings::table [write_file unknown.csv "row,where,value,unit,netlist\nnoise,tt,19.5,uVrms,schematic\n"] $limits
} -returnCodes error -result {crossings: no limit for row noise}

test table-4 {a file without the header, or without runs, fails} -body {
    list [catch {crossings::table [write_file headless.csv "undershoot,tt,1,mV,schematic\n"] $limits}] \
        [catch {crossings::table [write_file empty.csv "row,where,value,unit,netlist\n"] $limits}]
} -result {1 1}

test table-5 {a missing file fails} -body {
    crossings::table [file join [temporaryDirectory] absent.csv] $limits
} -returnCodes error -match glob -result {measure: no file *}

cleanupTests
