set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] design crossings_table.tcl]

namespace eval characteristics {
    # Benches whose figure comes from the register alone, whatever analog cells their run holds
    variable logic_sources {
        logic "RTL"
        flow "routed register"
        register_cosim "RTL in d_cosim"
    }

    # Benches that simulate no corner, whose one run signoff files under tt
    variable once {logic flow}
}

# WHAT A RUN SIMULATED
# Each run folder holds the netlist of its cells, cells.spice, in which signoff heads every
# subcircuit with a comment line naming the cell and, for a drawn cell, its extractor.
proc characteristics::netlist_cells {path} {
    set lines [split [measure::read_file $path netlist] \n]
    set cells [dict create]
    set header ""
    foreach line $lines {
        if {[regexp {^\.subckt\s+(\S+)} $line -> name]} {
            if {![regexp {^\* (\S+?)(, extracted by \S+)?$} $header -> named extracted] || $named ne $name} {
                error "characteristics: $path: subcircuit $name has no line naming its source"
            }
            dict set cells $name [expr {$extracted ne ""}]
        }
        set header $line
    }
    return $cells
}

# Extracted cells are named, and a run with none is the schematic.
proc characteristics::describe {cells} {
    set extracted [lsort [dict keys [dict filter $cells value 1]]]
    if {[llength $extracted] == 0} {
        return schematic
    }
    if {$extracted eq "kholdo_core"} {
        return "extracted core"
    }
    return "extracted [join $extracted {, }]"
}

# Every run folder of the bench must hold a netlist, and all of them the same one.
proc characteristics::simulated {spec bench} {
    variable logic_sources
    set runs [lsort [glob -nocomplain -types d -directory [file join $spec $bench] *]]
    if {[llength $runs] == 0} {
        error "characteristics: no run folder of bench $bench in $spec"
    }
    set sources {}
    foreach run $runs {
        set path [file join $run cells.spice]
        if {![file isfile $path]} {
            error "characteristics: run folder $run has no netlist"
        }
        set cells [netlist_cells $path]
        if {[dict exists $logic_sources $bench]} {
            set source [dict get $logic_sources $bench]
        } elseif {[dict size $cells] == 0} {
            error "characteristics: the netlist of $run holds no cell"
        } elseif {$bench eq "model"} {
            set source "model, fitted from the [describe $cells]"
        } else {
            set source [describe $cells]
        }
        lappend sources $source
    }
    set sources [lsort -unique $sources]
    if {[llength $sources] > 1} {
        error "characteristics: the runs of bench $bench simulate different netlists: [join $sources {; }]"
    }
    return [lindex $sources 0]
}

# Figures of the [[spec]] tables: a dict of row name to {BENCH FIGURE}.
proc characteristics::figures {paths} {
    set figures {}
    dict for {name row} [crossings::spec_rows $paths] {
        if {![regexp {^([^.]+)\.(.+)$} [dict get $row figure] -> bench figure]} {
            error "characteristics: row $name has no figure BENCH.NAME"
        }
        dict set figures $name [list $bench $figure]
    }
    return $figures
}

proc characteristics::number {text} {
    if {abs($text) >= 1000 || $text == round($text)} {
        return [format %.0f $text]
    }
    format %.4g $text
}

# Runs of the csv grouped by row and condition, in the csv's order: a dict of {row condition} to a
# dict of corner to a dict of sample to value. A run without mismatch is sample 0.
proc characteristics::groups {csv} {
    set lines [split [string trim [measure::read_file $csv file]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "characteristics: $csv does not start with the expected header"
    }
    set groups [dict create]
    set units [dict create]
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "characteristics: $csv: cannot read \"$line\""
        }
        lassign $fields row where value unit
        if {![string is double -strict $value]} {
            error "characteristics: $csv: row $row at $where has no value"
        }
        set sample 0
        if {[regexp {^(.*?)\s*sample (\d+)$} $where -> where sample]} {
            if {$sample == 0} {
                error "characteristics: $csv: row $row has a sample 0"
            }
        }
        set corner [lindex $where 0]
        set key [list $row [lrange $where 1 end]]
        if {[dict exists $groups $key $corner $sample]} {
            error "characteristics: $csv: row $row has two values at $where"
        }
        dict set groups $key $corner $sample $value
        dict set units $row $unit
    }
    if {[dict size $groups] == 0} {
        error "characteristics: $csv holds no run"
    }
    list $groups $units
}

# Typical is the tt corner, the mean of its samples where it has mismatch samples. A row with
# several conditions (at) gets a line for each. The simulated column is read from the run folders
# under spec, the folder of the csv.
proc characteristics::table {csv limits figures spec} {
    variable once
    lassign [groups $csv] groups units
    set simulated [dict create]
    set out "| row | condition | min | typ | max | limit | unit | simulated | verdict |\n"
    append out "|---|---|---|---|---|---|---|---|---|\n"
    dict for {key corners} $groups {
        lassign $key row condition
        if {![dict exists $limits $row] || ![dict exists $figures $row]} {
            error "characteristics: no limit or figure for row $row"
        }
        set values [concat {*}[lmap samples [dict values $corners] {dict values $samples}]]
        set low [tcl::mathfunc::min {*}$values]
        set high [tcl::mathfunc::max {*}$values]
        set typical ""
        if {[dict exists $corners tt]} {
            set at_tt [dict values [dict get $corners tt]]
            set typical [number [expr {double([tcl::mathop::+ {*}$at_tt]) / [llength $at_tt]}]]
        }
        lassign [dict get $limits $row] min max
        set limit [string trim "[expr {$min ne {} ? ">= $min" : ""}] [expr {$max ne {} ? "<= $max" : ""}]"]
        set bench [lindex [dict get $figures $row] 0]
        if {![dict exists $simulated $bench]} {
            dict set simulated $bench [simulated $spec $bench]
        }
        set source [dict get $simulated $bench]
        set where [expr {[dict size $corners] > 1 ? "[dict size $corners] corners" : [lindex [dict keys $corners] 0]}]
        if {$bench in $once} {
            set where "one run"
        }
        set samples [dict size [lindex [dict values $corners] 0]]
        if {$samples > 1} {
            append where ", $samples samples"
        }
        if {$condition ne {}} {
            append where ", [join $condition {, }]"
        }
        set verdict [expr {[crossings::verdict $low $min $max] eq "met" && [crossings::verdict $high $min $max] eq "met" ? "met" : "missed"}]
        append out "| $row | $where | [number $low] | $typical | [number $high] | $limit | [dict get $units $row] | $source | $verdict |\n"
    }
    return $out
}

# The table goes between two marker lines of the datasheet, which stay.
proc characteristics::splice {text table} {
    set begin "<!-- characteristics: "
    set end "<!-- end of characteristics -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        error "characteristics: the datasheet has no characteristics markers"
    }
    set line_end [string first \n $text $first]
    if {$line_end < 0 || $line_end > $last} {
        error "characteristics: the opening marker has no line of its own"
    }
    string cat [string range $text 0 $line_end] $table [string range $text $last end]
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh doc/characteristics.tcl DATASHEET.MD VALUES.CSV CONFIG.TOML ..."
        exit 2
    }
    lassign $argv datasheet csv
    set configs [lrange $argv 2 end]
    if {[catch {
        set table [characteristics::table $csv [crossings::limits $configs] [characteristics::figures $configs] [file dirname $csv]]
        set text [characteristics::splice [measure::read_file $datasheet datasheet] $table]
        set channel [open $datasheet w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        puts stderr $message
        exit 1
    }
}
