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

# RUN FOLDERS
# A netlist as signoff writes it into a run folder: each cell under a line that names it.
set core_extracted "* The cells of bench load_step
* kholdo_core, extracted by Magic
.subckt kholdo_core vin vss pbias nbias vref fb v1 v2 vout
.ends
* kholdo_pass
.subckt kholdo_pass vin v2 vout
.ends
"
set all_schematic "* The cells of bench load_step
* kholdo_core
.subckt kholdo_core vin vss pbias nbias vref fb v1 v2 vout
.ends
* kholdo_pass
.subckt kholdo_pass vin v2 vout
.ends
"
set two_extracted "* The cells of bench load_step
* kholdo_pass, extracted by Magic
.subckt kholdo_pass vin v2 vout
.ends
* kholdo_core, extracted by Magic
.subckt kholdo_core vin vss pbias nbias vref fb v1 v2 vout
.ends
"

# A spec folder with the given netlists: a dict of bench to a list of run names and netlists.
# A netlist of {} leaves the run folder without one.
proc spec_folder {name benches} {
    set spec [file join [temporaryDirectory] characteristics_$name]
    file delete -force $spec
    dict for {bench runs} $benches {
        foreach {run netlist} $runs {
            set folder [file join $spec $bench $run]
            file mkdir $folder
            if {$netlist ne {}} {
                set channel [open [file join $folder cells.spice] w]
                puts -nonewline $channel $netlist
                close $channel
            }
        }
    }
    return $spec
}

set spec [spec_folder regular [dict create \
    load_step [list tt $core_extracted slow_hot $core_extracted fast_cold $core_extracted] \
    loop [list tt_iload_0.0001 $core_extracted slow_hot_iload_0.005 $core_extracted] \
    logic [list tt "* The cells of bench logic\n"] \
    model [list tt $core_extracted]]]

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
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    line_of $table undershoot "3 corners"
} -result {79.2 103.7 138.1 {<= 250} mV {extracted core} met}

test characteristics-1.2 {the same values in the other order give the same line} -body {
    set csv [write_case b.csv "row,where,value,unit,netlist
undershoot,fast_cold,79.2,mV,schematic
undershoot,tt,103.7,mV,schematic
undershoot,slow_hot,138.1,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    line_of $table undershoot "3 corners"
} -result {79.2 103.7 138.1 {<= 250} mV {extracted core} met}

test characteristics-1.3 {a condition gets its own line, and a lower limit reads as such} -body {
    set csv [write_case c.csv "row,where,value,unit,netlist
phase_margin,tt iload=0.0001,71.6,deg,schematic
phase_margin,tt iload=0.005,72.8,deg,schematic
phase_margin,slow_hot iload=0.0001,70.6,deg,schematic
phase_margin,slow_hot iload=0.005,73.0,deg,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    list [line_of $table phase_margin "2 corners, iload=0.0001"] [line_of $table phase_margin "2 corners, iload=0.005"]
} -result {{70.6 71.6 71.6 {>= 50} deg {extracted core} met} {72.8 72.8 73 {>= 50} deg {extracted core} met}}

test characteristics-1.4 {a row at one corner names it, and the model's rows say so} -body {
    set csv [write_case d.csv "row,where,value,unit,netlist
model_agreement,tt,7.7,%,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    line_of $table model_agreement tt
} -result {7.7 7.7 7.7 {<= 15} % {model, fitted from the extracted core} met}

test characteristics-1.5 {mismatch samples: min and max over all, typical is the mean at tt} -body {
    set csv [write_case samples.csv "row,where,value,unit,netlist
undershoot,tt sample 1,100,mV,schematic
undershoot,tt sample 2,110,mV,schematic
undershoot,slow_hot sample 1,140,mV,schematic
undershoot,slow_hot sample 2,90,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    line_of $table undershoot "2 corners, 2 samples"
} -result {90 105 140 {<= 250} mV {extracted core} met}

test characteristics-1.6 {a value beyond the limit at one corner is missed} -body {
    set csv [write_case missed.csv "row,where,value,unit,netlist
undershoot,tt,103.7,mV,schematic
undershoot,slow_hot,251,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    lindex [line_of $table undershoot "2 corners"] end
} -result missed

test characteristics-1.7 {a bench without corners reads as one run} -body {
    set csv [write_case once.csv "row,where,value,unit,netlist
logic_bench,tt,0,checks,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec]
    lrange [line_of $table logic_bench "one run"] end-1 end
} -result {RTL met}

# REFUSED INPUT

test characteristics-2.1 {a missing csv fails} -body {
    characteristics::table [file join [temporaryDirectory] characteristics_none.csv] \
        [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*no file*}

test characteristics-2.2 {a garbled line fails} -body {
    set csv [write_case e.csv "row,where,value,unit,netlist
undershoot,tt,103.7
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*cannot read*}

test characteristics-2.3 {a run without a value fails} -body {
    set csv [write_case f.csv "row,where,value,unit,netlist
undershoot,tt,,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*has no value*}

test characteristics-2.4 {a row without a limit fails} -body {
    set csv [write_case g.csv "row,where,value,unit,netlist
settling,tt,8.2,us,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*no limit or figure for row settling*}

test characteristics-2.5 {two values at one place fail} -body {
    set csv [write_case h.csv "row,where,value,unit,netlist
undershoot,tt,103.7,mV,schematic
undershoot,tt,104.0,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*two values*}

test characteristics-2.6 {a wrong header fails} -body {
    set csv [write_case i.csv "row,value\nundershoot,103.7\n"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*expected header*}

test characteristics-2.7 {one sample twice fails} -body {
    set csv [write_case j.csv "row,where,value,unit,netlist
undershoot,tt sample 1,100,mV,schematic
undershoot,tt sample 1,110,mV,schematic
"]
    characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $spec
} -returnCodes error -match glob -result {*two values*}

test characteristics-2.8 {a row without a figure fails} -body {
    set bare [write_case bare.toml "\[\[spec\]\]\nname = \"settling\"\nmax = 20\n"]
    characteristics::figures $bare
} -returnCodes error -match glob -result {*row settling has no figure*}

# SIMULATED, READ FROM THE RUN

test characteristics-4.1 {a run of the schematic reads schematic} -body {
    set other [spec_folder schematic [dict create load_step [list tt $all_schematic slow_hot $all_schematic]]]
    characteristics::simulated $other load_step
} -result schematic

test characteristics-4.2 {a run with the core extracted reads extracted core} -body {
    characteristics::simulated $spec load_step
} -result {extracted core}

test characteristics-4.3 {several extracted cells are named in order} -body {
    set other [spec_folder two [dict create load_step [list tt $two_extracted]]]
    characteristics::simulated $other load_step
} -result {extracted kholdo_core, kholdo_pass}

test characteristics-4.4 {the model names the netlist it was fitted from} -body {
    set other [spec_folder model [dict create model [list tt $all_schematic]]]
    list [characteristics::simulated $spec model] [characteristics::simulated $other model]
} -result {{model, fitted from the extracted core} {model, fitted from the schematic}}

test characteristics-4.5 {the table takes the column from the run, not from the bench's name} -body {
    set other [spec_folder table [dict create load_step [list tt $all_schematic slow_hot $all_schematic]]]
    set csv [write_case schematic.csv "row,where,value,unit,netlist
undershoot,tt,101,mV,schematic
undershoot,slow_hot,136,mV,schematic
"]
    set table [characteristics::table $csv [crossings::limits $config] [characteristics::figures $config] $other]
    line_of $table undershoot "2 corners"
} -result {101 101 136 {<= 250} mV schematic met}

test characteristics-4.6 {a run folder with no netlist fails} -body {
    set other [spec_folder missing [dict create load_step [list tt $core_extracted slow_hot {}]]]
    characteristics::simulated $other load_step
} -returnCodes error -match glob -result {*slow_hot has no netlist*}

test characteristics-4.7 {a bench with no run folder fails} -body {
    characteristics::simulated $spec noise
} -returnCodes error -match glob -result {*no run folder of bench noise*}

test characteristics-4.8 {runs that simulate different netlists fail} -body {
    set other [spec_folder mixed [dict create load_step [list tt $core_extracted slow_hot $all_schematic]]]
    characteristics::simulated $other load_step
} -returnCodes error -match glob -result {*simulate different netlists*}

test characteristics-4.9 {a subcircuit without its naming line fails} -body {
    set other [spec_folder unnamed [dict create load_step [list tt "* The cells of bench load_step\n.subckt kholdo_core a b\n.ends\n"]]]
    characteristics::simulated $other load_step
} -returnCodes error -match glob -result {*kholdo_core has no line naming its source*}

test characteristics-4.10 {a netlist that holds no cell fails for an analog bench} -body {
    set other [spec_folder empty [dict create load_step [list tt "* The cells of bench load_step\n"]]]
    characteristics::simulated $other load_step
} -returnCodes error -match glob -result {*holds no cell*}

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

foreach name {regular schematic two model table missing mixed unnamed empty} {
    file delete -force [file join [temporaryDirectory] characteristics_$name]
}

cleanupTests
