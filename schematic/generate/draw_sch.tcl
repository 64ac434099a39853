namespace eval draw {
    variable header "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
    variable labels 0
}

proc draw::lab {x y net {right 1}} {
    variable labels
    incr labels
    return "C {lab_pin.sym} $x $y 0 $right {name=l$labels lab=$net}\n"
}

proc draw::wire {x1 y1 x2 y2 net} {
    return "N $x1 $y1 $x2 $y2 {lab=$net}\n"
}

proc draw::text {x y words {size 0.2}} {
    return "T {$words} $x $y 0 0 $size $size {}\n"
}

# STUBS
# Each terminal gets a short wire and a net label, so the cells need no routing.

proc draw::stub {x1 y1 x2 y2 net {right 1}} {
    return "[wire $x1 $y1 $x2 $y2 $net][lab $x2 $y2 $net $right]"
}

proc draw::mos {kind name x y drain gate source bulk w l ng reason} {
    set out "C {sg13g2_pr/sg13_hv_$kind.sym} $x $y 0 0 {name=$name\nl=$l\nw=$w\nng=$ng\nm=1\nmodel=sg13_hv_$kind\nspiceprefix=X\n}\n"
    set top $drain
    set bottom $source
    if {$kind eq "pmos"} {
        set top $source
        set bottom $drain
    }
    set channel_x [expr {$x + 20}]
    append out [stub $channel_x [expr {$y - 30}] $channel_x [expr {$y - 60}] $top]
    append out [stub $channel_x [expr {$y + 30}] $channel_x [expr {$y + 60}] $bottom]
    append out [stub [expr {$x - 20}] $y [expr {$x - 60}] $y $gate 0]
    append out [stub $channel_x $y [expr {$x + 100}] $y $bulk]
    append out [text [expr {$x - 60}] [expr {$y + 80}] $reason]
}

proc draw::two_terminal {x y top bottom reason} {
    set out [stub $x [expr {$y - 30}] $x [expr {$y - 60}] $top]
    append out [stub $x [expr {$y + 30}] $x [expr {$y + 60}] $bottom]
    append out [text [expr {$x - 60}] [expr {$y + 80}] $reason]
}

proc draw::cap {name x y top bottom w l reason} {
    set out "C {sg13g2_pr/cap_cmim.sym} $x $y 0 0 {name=$name\nmodel=cap_cmim\nw=$w\nl=$l\nm=1\nspiceprefix=X\n}\n"
    append out [two_terminal $x $y $top $bottom $reason]
}

proc draw::res {name x y top bottom body w l b reason} {
    set out "C {sg13g2_pr/rppd.sym} $x $y 0 0 {name=$name\nw=$w\nl=$l\nmodel=rppd\nbody=$body\nspiceprefix=X\nb=$b\nm=1\n}\n"
    append out [two_terminal $x $y $top $bottom $reason]
}

# Ports in subcircuit order, as pairs of symbol (ipin, opin or iopin) and net.
proc draw::pins {x y ports} {
    set out ""
    set index 0
    foreach {kind net} $ports {
        set pin_y [expr {$y + 40 * $index}]
        incr index
        append out "C {$kind.sym} $x $pin_y 0 0 {name=p$index lab=$net}\n"
    }
    return $out
}

# OUTPUT

proc draw::save {arguments name text} {
    if {[llength $arguments] != 1} {
        fail "usage: tclsh [file tail $::argv0] OUTPUT_FOLDER"
    }
    set folder [lindex $arguments 0]
    if {![file isdirectory $folder]} {
        fail "no output folder \"$folder\""
    }
    if {[catch {
        set channel [open [file join $folder $name] w]
        fconfigure $channel -translation lf -encoding utf-8
        puts -nonewline $channel $text
        close $channel
    } message]} {
        fail $message
    }
}

proc draw::fail {message} {
    puts stderr "[file tail $::argv0]: $message"
    exit 1
}
