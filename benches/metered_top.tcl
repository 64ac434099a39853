# Types out kholdo_metered, the regulator's top level with a 0 V source in series with the supply
# pin of every block, for the quiescent bench's current by block. Run by make from spice/kholdo.spice.

namespace eval metered {
    # Pins metered on their own, as instance, node and meter. Every other instance's vin pin shares
    # the meter "rest". The sense finger's current leaves the pass device through its sense pin.
    variable pins {
        xpass vin pass
        xpass sense sense
        xcore vin core
        xbias vin bias
        xuvlo vin lockout
        xlimit vin limit
    }
}

# Every meter reads the current into the instance's pin, so a pin that delivers current reads negative.
proc metered::rewrite {text} {
    variable pins
    set lines [split $text \n]
    set start [lsearch -regexp $lines {^\.subckt\s+kholdo\s}]
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {^\.ends}]
    if {$start < 0 || $end < 0} {
        error "metered: no subcircuit kholdo"
    }

    set body {}
    set meters {}
    set found {}
    foreach line [lrange $lines [expr {$start + 1}] [expr {$end - 1}]] {
        if {[regexp {^\s*\+} $line]} {
            error "metered: continuation lines are not read: \"$line\""
        }
        set fields [regexp -all -inline {\S+} $line]
        set name [string tolower [lindex $fields 0]]
        if {$fields eq {} || [string match {[*.]*} $name]} {
            lappend body $line
            continue
        }

        # Element nodes: an instance's run up to its subcircuit name, two for R, C and L.
        switch -glob -- $name {
            x* {
                set model [expr {[llength $fields] - 1}]
                while {$model > 1 && [string match *=* [lindex $fields $model]]} { incr model -1 }
                set last [expr {$model - 1}]
            }
            [rcl]* { set last 2 }
            default {
                if {"vin" in $fields} {
                    error "metered: $name on vin is neither an instance nor a passive"
                }
                lappend body $line
                continue
            }
        }
        for {set k 1} {$k <= $last} {incr k} {
            set node [lindex $fields $k]
            set meter {}
            foreach {instance pin label} $pins {
                if {$instance eq $name && $pin eq $node} { set meter $label }
            }
            if {$meter eq {} && $node eq "vin"} { set meter rest }
            if {$meter eq {}} continue
            lset fields $k metered_$meter
            dict set meters $meter $node
            lappend found [list $name $node]
        }
        lappend body [join $fields]
    }

    foreach {instance pin label} $pins {
        if {[list $instance $pin] ni $found} {
            error "metered: kholdo has no instance $instance with a pin on $pin"
        }
    }
    if {![dict exists $meters rest]} {
        error "metered: every block on vin has a meter of its own, and the bench reads one named rest"
    }

    set header [regsub {^\.subckt\s+kholdo\s} [lindex $lines $start] {.subckt kholdo_metered }]
    set out [list "* kholdo_metered: typed out by benches/metered_top.tcl from spice/kholdo.spice" "" $header]
    lappend out {*}$body "* METERS"
    dict for {meter node} $meters {
        lappend out "vmeter_$meter $node metered_$meter 0"
    }
    lappend out ".ends"
    return "[join $out \n]\n"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/metered_top.tcl spice/kholdo.spice OUTPUT"
        exit 2
    }
    lassign $argv source target
    set channel [open $source r]
    set text [read $channel]
    close $channel
    if {[catch {metered::rewrite $text} result]} {
        puts stderr $result
        exit 1
    }
    set channel [open $target w]
    puts -nonewline $channel $result
    close $channel
}
