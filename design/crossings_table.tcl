# Table of every crossing run: reads the values.csv that `signoff sim` leaves and the row limits of
# the configurations, and prints one Markdown line a run with its verdict against the row's limit.
# The csv's netlist column is left out, since signoff sim marks every run schematic even where a
# drawn cell is simulated from its extraction.

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl measure.tcl]

namespace eval crossings {}

# Rows of the [[spec]] tables of TOML files, as a dict of name to a dict of its min, max and figure
# (empty where the row has none).
proc crossings::spec_rows {paths} {
    set rows {}
    foreach path $paths {
        set name {}
        set in_spec 0
        foreach line [split [measure::read_file $path file] \n] {
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set name {}
                set in_spec [expr {$line eq {[[spec]]}}]
                continue
            }
            if {!$in_spec} continue
            if {[regexp {^name\s*=\s*"([^"]+)"} $line -> value]} {
                set name $value
                dict set rows $name {min {} max {} figure {}}
            } elseif {[regexp {^(min|max)\s*=\s*(\S+)$} $line -> key value]} {
                if {$name eq {} || ![string is double -strict $value]} {
                    error "crossings: $path: cannot read \"$line\""
                }
                dict set rows $name $key $value
            } elseif {[regexp {^figure\s*=\s*"([^"]+)"$} $line -> value]} {
                if {$name eq {}} {
                    error "crossings: $path: a figure before its row's name"
                }
                dict set rows $name figure $value
            }
        }
    }
    return $rows
}

# Row limits, as a dict of name to {min max}.
proc crossings::limits {paths} {
    set limits {}
    dict for {name row} [spec_rows $paths] {
        dict set limits $name [list [dict get $row min] [dict get $row max]]
    }
    return $limits
}

proc crossings::verdict {value min max} {
    if {![string is double -strict $value]} {
        return "not measured"
    }
    if {($min ne {} && $value < $min) || ($max ne {} && $value > $max)} {
        return missed
    }
    return met
}

proc crossings::table {csv limits} {
    set lines [split [string trim [measure::read_file $csv file]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "crossings: $csv does not start with the expected header"
    }
    set out "| row | crossing | figure | unit | limit | verdict |\n|---|---|---|---|---|---|\n"
    set rows 0
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            error "crossings: $csv: cannot read \"$line\""
        }
        lassign $fields row where value unit
        if {![dict exists $limits $row]} {
            error "crossings: no limit for row $row"
        }
        lassign [dict get $limits $row] min max
        set limit [string trim "[expr {$min ne {} ? "at least $min" : ""}] [expr {$max ne {} ? "at most $max" : ""}]"]
        append out "| $row | $where | $value | $unit | $limit | [verdict $value $min $max] |\n"
        incr rows
    }
    if {$rows == 0} {
        error "crossings: $csv holds no run"
    }
    return $out
}

if {[info exists argv0] && [file tail $argv0] eq [file tail [info script]]} {
    lassign $argv csv
    set configs [lrange $argv 1 end]
    puts -nonewline [crossings::table $csv [crossings::limits $configs]]
}
