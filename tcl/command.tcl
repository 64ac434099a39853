namespace eval command {
    variable kit_models {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
}

# FILES AND SIMULATOR
# Shared by the command benches, which write and run their own decks through SIGNOFF_HEADER and
# SIGNOFF_NETLIST.

proc command::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "command bench: $name is not set"
    }
    return $::env($name)
}

proc command::write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice looks for .spiceinit in the folder it runs in: the kit's compact models, and any other
# compiled model that the bench names.
proc command::spiceinit {dir {models {}}} {
    variable kit_models
    set kit [file join [env PDK_ROOT] ihp-sg13g2 libs.tech ngspice osdi]
    set text "set num_threads=1\nset ng_nomodcheck\n"
    foreach library $kit_models {
        append text "osdi [file join $kit $library]\n"
    }
    foreach model $models {
        if {![file readable $model]} {
            error "command bench: no compiled model $model (run make)"
        }
        append text "osdi $model\n"
    }
    write [file join $dir .spiceinit] $text
}

proc command::ngspice {dir name deck} {
    set path [file join $dir $name.sp]
    write $path $deck
    set log [file join $dir $name.log]
    if {[catch {exec sh -c "cd '$dir' && ngspice -b '$path' > '$log' 2>&1"} message]} {
        error "command bench: ngspice failed on $name: $message (see $log)"
    }
    set text [measure::read_file $log "ngspice log"]
    if {[regexp -line {^.*(Error|error:|singular matrix|Timestep too small).*$} $text line]} {
        error "command bench: $name: $line"
    }
    if {[catch {measure::refuse_transient_op $text} message]} {
        error "command bench: $name: $message"
    }
    return $text
}

proc command::prologue {title} {
    return "* $title\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n"
}

# A bench's own deck with the header and netlist included after its title line.
proc command::bench_deck {bench} {
    set lines [split [measure::read_file [file join $::root benches $bench.sp] "the $bench bench"] \n]
    return "[lindex $lines 0]\n.include [env SIGNOFF_HEADER]\n.include [env SIGNOFF_NETLIST]\n[join [lrange $lines 1 end] \n]"
}

# OPERATING-POINT VALUES
# .control lines that echo each expression as "value NAME NUMBER", and the reader of those lines.

proc command::echo_lines {pairs} {
    set text ""
    foreach {name expression} $pairs {
        append text "let value_$name = $expression\necho \"value $name \$&value_$name\"\n"
    }
    return $text
}

proc command::echoed {log names} {
    set values {}
    foreach {-> name value} [regexp -all -inline -line {^value (\w+) (\S+)$} $log] {
        dict set values $name [measure::spice_number $value]
    }
    foreach name $names {
        if {![dict exists $values $name]} {
            error "command bench: the run printed no $name"
        }
    }
    return $values
}
