package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root doc characteristics.tcl]

proc write_case {name text} {
    set path [makeFile {} characteristics_$name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

set config [write_case config.toml {[[spec]]
name = "undershoot"
figure = "load_step.undershoot_mv"
max = 250

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 50

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0

[[spec]]
name = "model_agreement"
figure = "model.undershoot_error_pct"
max = 15
}]

proc line_of {table row condition} {
    foreach line [split $table \n] {
        set cells [lmap cell [split $line |] {string trim $cell}]
        if {[lindex $cells 1] eq $row && [lindex $cells 2] eq $condition} {
            return [lrange $cells 3 end-1]
        }
    }
    return {}
}

# MINIMUM, TYPICAL, MAXIMUM

test characteristics-1.1 {min, typ and max over the corners, worst value first} -body {
    set csv [write_case a.csv "row,where,value,unit,netlist
undershoot,slow_hot,138.1,mV,schematic
undershoot,tt,103.7,mV,schematic
undershoot,fast_cold,79.2,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    line_of $table undershoot "3 corners"
} -result {79.2 103.7 138.1 {<= 250} mV {extracted core} met}

test characteristics-1.2 {the same values in the other order give the same line} -body {
    set csv [write_case b.csv "row,where,value,unit,netlist
undershoot,fast_cold,79.2,mV,schematic
undershoot,tt,103.7,mV,schematic
undershoot,slow_hot,138.1,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    line_of $table undershoot "3 corners"
} -result {79.2 103.7 138.1 {<= 250} mV {extracted core} met}

test characteristics-1.3 {a condition gets its own line, and a lower limit reads as such} -body {
    set csv [write_case c.csv "row,where,value,unit,netlist
phase_margin,tt iload=0.0001,71.6,deg,schematic
phase_margin,tt iload=0.005,72.8,deg,schematic
phase_margin,slow_hot iload=0.0001,70.6,deg,schematic
phase_margin,slow_hot iload=0.005,73.0,deg,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    list [line_of $table phase_margin "2 corners, iload=0.0001"] [line_of $table phase_margin "2 corners, iload=0.005"]
} -result {{70.6 71.6 71.6 {>= 50} deg {extracted core} met} {72.8 72.8 73 {>= 50} deg {extracted core} met}}

test characteristics-1.4 {a row at one corner names it, and the model's rows say so} -body {
    set csv [write_case d.csv "row,where,value,unit,netlist
model_agreement,tt,7.7,%,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    line_of $table model_agreement tt
} -result {7.7 7.7 7.7 {<= 15} % {model, fitted from the extracted core} met}

test characteristics-1.5 {mismatch samples: min and max over all, typical is the mean at tt} -body {
    set csv [write_case samples.csv "row,where,value,unit,netlist
undershoot,tt sample 1,100,mV,schematic
undershoot,tt sample 2,110,mV,schematic
undershoot,slow_hot sample 1,140,mV,schematic
undershoot,slow_hot sample 2,90,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    line_of $table undershoot "2 corners, 2 samples"
} -result {90 105 140 {<= 250} mV {extracted core} met}

test characteristics-1.6 {a value beyond the limit at one corner is missed} -body {
    set csv [write_case missed.csv "row,where,value,unit,netlist
undershoot,tt,103.7,mV,schematic
undershoot,slow_hot,251,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    lindex [line_of $table undershoot "2 corners"] end
} -result missed

test characteristics-1.7 {a bench without corners reads as one run} -body {
    set csv [write_case once.csv "row,where,value,unit,netlist
logic_bench,tt,0,checks,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]]
    lrange [line_of $table logic_bench "one run"] end-1 end
} -result {RTL met}

# REFUSED INPUT

test characteristics-2.1 {a missing csv fails} -body {
    characteristics::table [file join [temporaryDirectory] characteristics_none.csv] \
        [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*no file*}

test characteristics-2.2 {a garbled line fails} -body {
    set csv [write_case e.csv "row,where,value,unit,netlist
undershoot,tt,103.7
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*cannot read*}

test characteristics-2.3 {a run without a value fails} -body {
    set csv [write_case f.csv "row,where,value,unit,netlist
undershoot,tt,,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*has no value*}

test characteristics-2.4 {a row without a limit fails} -body {
    set csv [write_case g.csv "row,where,value,unit,netlist
settling,tt,8.2,us,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*no limit or figure for row settling*}

test characteristics-2.5 {two values at one place fail} -body {
    set csv [write_case h.csv "row,where,value,unit,netlist
undershoot,tt,103.7,mV,schematic
undershoot,tt,104.0,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*two values*}

test characteristics-2.6 {a wrong header fails} -body {
    set csv [write_case i.csv "row,value\nundershoot,103.7\n"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*expected header*}

test characteristics-2.7 {one sample twice fails} -body {
    set csv [write_case j.csv "row,where,value,unit,netlist
undershoot,tt sample 1,100,mV,schematic
undershoot,tt sample 1,110,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config]
} -returnCodes error -match glob -result {*two values*}

test characteristics-2.8 {a row without a figure fails} -body {
    set bare [write_case bare.toml "\[\[spec\]\]\nname = \"settling\"\nmax = 20\n"]
    characteristics::figures $bare
} -returnCodes error -match glob -result {*row settling has no figure*}

# SPLICE

test characteristics-3.1 {the table replaces what lies between the markers} -body {
    characteristics::splice "head\n<!-- characteristics: written by x -->\nold\n<!-- end of characteristics -->\ntail\n" "new\n"
} -result "head\n<!-- characteristics: written by x -->\nnew\n<!-- end of characteristics -->\ntail\n"

test characteristics-3.2 {a datasheet without markers fails} -body {
    characteristics::splice "head\ntail\n" "new\n"
} -returnCodes error -match glob -result {*no characteristics markers*}

test characteristics-3.3 {markers in the wrong order fail} -body {
    characteristics::splice "<!-- end of characteristics -->\n<!-- characteristics: x -->\n" "new\n"
} -returnCodes error -match glob -result {*no characteristics markers*}

cleanupTests
