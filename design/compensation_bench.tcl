# Compensation bench: small-signal values of the transistors at 0, 0.1 and 5 mA, the pole-zero
# model on them, and the model against the loop bench's .ac on the same tap to fb tie

set root [pwd]
set env(ROOT) $root
source [file join $root design compensation.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tcl command.tcl]

namespace eval bench {
    variable loads {0 1e-4 5e-3}
    variable low_hz 10.0
    variable high_hz 100e3
}

# FILES AND SIMULATOR
foreach name {env write spiceinit ngspice prologue} {
    interp alias {} ::bench::$name {} ::command::$name
}

# SURROUNDINGS OF THE REGULATOR
# The regulator benches' frame at one load, with its node set of the regulating state. The
# admittance deck holds those nodes with sources instead, so it goes without the node set.
proc bench::surroundings {load {hint 1}} {
    return ".include $::root/benches/frame.inc\n.param iload=$load regulating_hint=$hint\n"
}

# Copies of kholdo and kholdo_core without the compensation network, with v1 and v2 brought out,
# so that every node of the model can be held and probed. They follow the hand-written levels.
proc bench::open_levels {} {
    set core [measure::read_file [file join $::root spice kholdo_core.spice] "kholdo_core"]
    set top [measure::read_file [file join $::root spice kholdo.spice] "kholdo"]
    if {![regsub -line {^xcompensation .*$} $core {} core]} {
        error "compensation bench: kholdo_core has no xcompensation instance"
    }
    if {![regsub -line {^\.subckt kholdo_core } $core {.subckt kholdo_core_open } core]} {
        error "compensation bench: no kholdo_core subcircuit"
    }
    if {![regsub -line {^(\.subckt kholdo )(.*)$} $top {.subckt kholdo_open \2 v1 v2} top]} {
        error "compensation bench: no kholdo subcircuit"
    }
    if {![regsub -line {^(xcore .*) kholdo_core$} $top {\1 kholdo_core_open} top]} {
        error "compensation bench: kholdo has no xcore instance"
    }
    return "$core\n$top\n"
}

# OPERATING POINT

proc bench::operating_point {dir load} {
    set deck [prologue "operating point at $load A"]
    append deck "xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo\n"
    append deck [surroundings $load]
    append deck "* The no-load solution at slow_cold also needs the current limit's excess node at vin, a\n"
    append deck "* hint that made the other regulator benches fail there, so only this deck carries it.\n"
    append deck ".nodeset v(xdut.excess)={vin_start}\n"
    append deck ".control\nop\n"
    append deck [command::echo_lines {v1 v(xdut.v1) v2 v(xdut.v2) vout v(vout) tap v(tap)}]
    append deck ".endc\n.end\n"
    command::echoed [ngspice $dir op_$load $deck] {v1 v2 vout tap}
}

# ADMITTANCES
# v1, v2, vout and fb are held at their operating points by sources, each driven in turn. The
# current drawn from source k with source j driven is Y(k,j). tap is left to the divider, and a
# sixth run drives 1 A into it for the divider's source resistance.

proc bench::admittances {dir load nodes} {
    variable low_hz
    variable high_hz
    set ports {v1 v2 vout fb}
    set deck [prologue "admittances at $load A"]
    append deck [open_levels]
    append deck "xdut vin 0 vout tap fb vref atest dvdd en pass_on atest_on power_down v1 v2 kholdo_open\n"
    append deck [surroundings $load 0]
    foreach port $ports {
        set level [dict get $nodes [expr {$port eq "fb" ? "tap" : $port}]]
        append deck "vhold_$port $port 0 dc $level ac 0\n"
    }
    append deck "itap 0 tap dc 0 ac 0\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
    foreach drive [concat $ports tap] {
        foreach port $ports {
            append deck "alter vhold_$port acmag=[expr {$port eq $drive}]\n"
        }
        append deck "alter itap acmag=[expr {$drive eq "tap"}]\n"
        append deck "ac dec 1 $low_hz $high_hz\n"
        set vectors {}
        foreach port $ports {
            append deck "let drawn_$port = i(vhold_$port)\n"
            lappend vectors drawn_$port
        }
        lappend vectors v(tap)
        append deck "wrdata drive_$drive.txt [join $vectors]\n"
    }
    append deck ".endc\n.end\n"
    ngspice $dir admittance_$load $deck

    # The source current flows out of the circuit into the source, so the drawn current is its negative.
    set y {}
    foreach drive [concat $ports tap] {
        set table [measure::read_table [file join $dir drive_$drive.txt] 11]
        foreach row [list [lindex $table 0] [lindex $table end]] band {low high} {
            set column 1
            foreach port [concat $ports tap] {
                set value [list [lindex $row $column] [lindex $row [expr {$column + 1}]]]
                if {$port ne "tap"} {
                    set value [measure::cmul {-1.0 0.0} $value]
                }
                dict set y $band $port $drive $value
                incr column 2
            }
        }
    }
    return $y
}

proc bench::compensation_values {dir} {
    set frequency 1e6
    set deck [prologue "compensation network"]
    append deck "xnetwork v1 v2 vout 0 kholdo_compensation\n"
    append deck "vhold_v1 v1 0 dc 0 ac 0\nvhold_v2 v2 0 dc 0 ac 0\nvhold_vout vout 0 dc 0 ac 1\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\nac dec 10 $frequency [expr {2 * $frequency}]\n"
    append deck "wrdata network.txt i(vhold_v1) i(vhold_v2)\n.endc\n.end\n"
    ngspice $dir network $deck
    set row [lindex [measure::read_table [file join $dir network.txt] 5] 0]
    set omega [expr {2 * acos(-1) * $frequency}]
    set values {}
    foreach {name column} {1 1 2 3} {
        # current into the held node from the driven vout, through R in series with C
        set branch [list [lindex $row $column] [lindex $row [expr {$column + 1}]]]
        set impedance [measure::cdiv {1.0 0.0} $branch]
        lassign $impedance resistance reactance
        if {$reactance >= 0 || $resistance <= 0} {
            error "compensation bench: branch $name is not a series R-C ($impedance)"
        }
        dict set values Rm$name $resistance
        dict set values Cm$name [expr {-1.0 / ($omega * $reactance)}]
    }
    return $values
}

# Model parameters from the admittances. Transconductances are read at the low frequency,
# capacitances from the imaginary parts at the high one.
proc bench::model_parameters {y network} {
    variable high_hz
    set omega [expr {2 * acos(-1) * $high_hz}]
    set re [list apply {{y port drive} {lindex [dict get $y low $port $drive] 0}} $y]
    set cap [list apply {{y omega port drive} {expr {[lindex [dict get $y high $port $drive] 1] / $omega}}} $y $omega]
    set p {}
    dict set p gm1 [expr {-[{*}$re v1 fb]}]
    dict set p gm2 [expr {-[{*}$re v2 v1]}]
    dict set p gmL [{*}$re vout v2]
    dict set p gmf [{*}$re vout v1]
    dict set p Ro1 [expr {1.0 / [{*}$re v1 v1]}]
    dict set p Ro2 [expr {1.0 / [{*}$re v2 v2]}]
    dict set p RL [expr {1.0 / [{*}$re vout vout]}]
    set cgd [expr {-[{*}$cap v2 vout]}]
    dict set p Cgd $cgd
    dict set p Co1 [{*}$cap v1 v1]
    dict set p Co2 [expr {[{*}$cap v2 v2] - $cgd}]
    dict set p CL [expr {[{*}$cap vout vout] - $cgd}]
    dict set p Cfb [{*}$cap fb fb]
    dict set p Rfb [lindex [dict get $y low tap tap] 0]
    dict set p beta0 [lindex [dict get $y low tap vout] 0]
    set p [dict merge $p $network]
    dict for {name value} $p {
        if {!($value > 0)} {
            error "compensation bench: $name came out as $value, so the circuit does not match the model"
        }
    }
    return $p
}

proc bench::params_text {p} {
    set text ""
    foreach name $compensation::names {
        append text [format "%-6s %.9g\n" $name [dict get $p $name]]
    }
    return $text
}

# LOOP BENCH .AC

proc bench::loop_ac {dir load} {
    set deck [command::bench_deck loop]
    append deck "\n.param iload=$load\n"
    set run [file join $dir loop_$load]
    file mkdir $run
    spiceinit $run
    ngspice $run loop $deck
    set gain [measure::loop_gain [measure::read_table [file join $run loop_voltage.txt] 3] \
                                 [measure::read_table [file join $run loop_current.txt] 3]]
    set text ""
    foreach point $gain {
        lassign $point frequency value
        append text [format "%.9g %.9g %.9g\n" $frequency {*}$value]
    }
    set path [file join $dir loop_$load.ac]
    write $path $text
    return $path
}

# WORST OVER THE LOADS

proc bench::worst {results} {
    set worst [dict create pm_difference_deg -Inf ugf_difference_pct -Inf damping_min Inf]
    foreach result $results {
        foreach name {pm_difference_deg ugf_difference_pct} {
            dict set worst $name [expr {max([dict get $worst $name], [dict get $result $name])}]
        }
        dict set worst damping_min [expr {min([dict get $worst damping_min], [dict get $result damping_min])}]
    }
    return $worst
}

proc bench::main {} {
    variable loads
    set dir [env SIGNOFF_DIR]
    spiceinit $dir
    set network [compensation_values $dir]
    set results {}
    set report ""
    foreach load $loads {
        set nodes [operating_point $dir $load]
        set p [model_parameters [admittances $dir $load $nodes] $network]
        set params [file join $dir load_$load.params]
        write $params [params_text $p]
        set result [compensation::compare [compensation::read_params $params] [loop_ac $dir $load]]
        lappend results $result
        append report "load $load A\n[params_text $p]"
        dict for {name value} $result {
            append report "  $name $value\n"
        }
        set label [format %gma [expr {$load * 1e3}]]
        foreach name {pm_script_deg pm_ac_deg ugf_script_hz ugf_ac_hz damping_min} {
            puts [format "%s_%s = %.6g" $name [string map {. p} $label] [dict get $result $name]]
        }
    }
    write [file join $dir compensation_report.txt] $report
    dict for {name value} [worst $results] {
        puts [format "%s = %.6g" $name $value]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {bench::main} message]} {
        puts stderr $message
        exit 1
    }
}
