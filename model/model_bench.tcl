set root [pwd]
set env(ROOT) $root
source [file join $root tcl measure.tcl]
source [file join $root tcl command.tcl]
source [file join $root model fit.tcl]

namespace eval model {
    variable light 1e-4
    variable heavy 5e-3
    variable reference 0.6
    variable gm_currents {0.15e-3 1e-3 5e-3}
    variable pass_sweep {0.05e-3 6e-3}
    variable ac_hz 1e6
    variable omega [expr {2 * acos(-1) * $ac_hz}]
    variable ac_command "ac dec 10 $ac_hz [expr {2 * $ac_hz}]"
    variable osdi [file join $::root build model kholdo.osdi]
}

# FILES AND SIMULATOR
foreach name {env write ngspice prologue echo_lines echoed} {
    interp alias {} ::model::$name {} ::command::$name
}

proc model::spiceinit {dir} {
    variable osdi
    command::spiceinit $dir [list $osdi]
}

# The first column of a wrdata table against another, as a curve {x y} with x rising.
proc model::curve {path columns {column 1} {sign 1}} {
    set rows [measure::read_table $path $columns]
    lmap row $rows {list [lindex $row 0] [expr {$sign * [lindex $row $column]}]}
}

# OPERATING POINTS OF THE REGULATOR
# The levels of v1, v2, vout and tap at the step's two loads, where the blocks are then held.
# The regulating state is read at the end of a run from enable into the resistor that draws the
# load at 1.2 V. A direct operating point of the whole regulator, with the lockout's and the current
# limit's loops, failed to converge at some corners once the bias ran low.
proc model::operating_point {dir load} {
    set deck [prologue "regulator at $load A"]
    append deck "xdut vin 0 vout tap tap vref atest dvdd en pass_on atest_on power_down kholdo\n"
    append deck ".include $::root/benches/frame.inc\n.param iload=$load\n"
    append deck ".param steady_enable=0 regulating_hint=0 resistive_load=1\n"
    append deck "ven en_source 0 pwl(0 0 2u 0 2.001u {dvdd})\n"
    append deck ".control\noption method=gear reltol=1e-4\ntran 10n 60u 0 50n\n"
    foreach {name node} {v1 v(xdut.v1) v2 v(xdut.v2) vout v(vout) tap v(tap) vin v(vin)} {
        append deck "meas tran value_$name find $node at=60u\necho \"value $name \$&value_$name\"\n"
    }
    append deck ".endc\n.end\n"
    echoed [ngspice $dir op_$load $deck] {v1 v2 vout tap vin}
}

# CORE WITH ITS PORTS HELD
# The extracted core with the schematic bias. Every current into a held port is one block's: the
# input stage's into v1, the gain stage's into v2 and the feed-forward device's into vout, since
# the compensation branches carry no DC.
proc model::core_frame {title levels} {
    variable reference
    set deck [prologue $title]
    append deck "xbias vin 0 0 vin pbias nbias kholdo_bias\n"
    append deck "xcore vin 0 pbias nbias vref fb v1 v2 vout kholdo_core\n"
    append deck "vsupply vin 0 [dict get $levels vin]\nvreference vref 0 $reference\n"
    foreach port {fb v1 v2 vout} {
        append deck "vhold_$port $port 0 dc [dict get $levels $port] ac 0\n"
    }
    append deck ".nodeset v(pbias)=[expr {[dict get $levels vin] - 1}] v(nbias)=0.8\n"
    return $deck
}

proc model::core_sweeps {dir levels v2_light} {
    variable reference
    set v1 [dict get $levels v1]
    set vout [dict get $levels vout]
    set deck [core_frame "core DC sweeps" $levels]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck [format "dc vhold_fb %.6f %.6f 1m\n" [expr {$reference - 0.6}] [expr {$reference + 0.6}]]
    append deck "wrdata input_stage.txt i(vhold_v1)\n"
    append deck "alter vhold_fb dc=[dict get $levels fb]\n"
    append deck [format "dc vhold_v1 %.6f %.6f 1m\nwrdata input_output.txt i(vhold_v1)\n" [expr {$v1 - 0.1}] [expr {$v1 + 0.1}]]
    append deck "dc vhold_v1 0 1.8 2m\nwrdata gain_heavy.txt i(vhold_v2) i(vhold_vout)\n"
    append deck "alter vhold_v2 dc=$v2_light\n"
    append deck "dc vhold_v1 0 1.8 2m\nwrdata gain_light.txt i(vhold_v2)\n"
    append deck "alter vhold_v2 dc=[dict get $levels v2]\nalter vhold_v1 dc=$v1\n"
    append deck [format "dc vhold_vout %.6f %.6f 2m\nwrdata feedforward_output.txt i(vhold_vout)\n" [expr {$vout - 0.1}] [expr {$vout + 0.1}]]
    append deck ".endc\n.end\n"
    ngspice $dir core_dc $deck
}

# Each held port driven in turn: core_drive_P.txt holds the currents into the four ports.
proc model::core_admittances {dir levels} {
    variable ac_command
    set ports {fb v1 v2 vout}
    set deck [core_frame "core admittances" $levels]
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
    foreach drive $ports {
        foreach port $ports {
            append deck "alter vhold_$port acmag=[expr {$port eq $drive}]\n"
        }
        append deck "$ac_command\n"
        append deck "wrdata core_drive_$drive.txt [join [lmap port $ports {string cat i(vhold_$port)}]]\n"
    }
    append deck ".endc\n.end\n"
    ngspice $dir core_ac $deck
    set y {}
    foreach drive $ports {
        set row [lindex [measure::read_table [file join $dir core_drive_$drive.txt] 9] 0]
        set column 1
        foreach port $ports {
            # i(vhold) is the current that the circuit pushes into the held port
            dict set y $port $drive [measure::cmul {-1.0 0.0} [lrange $row $column [expr {$column + 1}]]]
            incr column 2
        }
    }
    return $y
}

# PASS DEVICE ALONE
# The sense finger's drain is held at the output's level. Its current goes to the current limit,
# not to the load, so the fit reads only the output's current.

proc model::pass_sweeps {dir vin vout} {
    set deck [prologue "pass device DC"]
    append deck "xpass vin v2 vout sense kholdo_pass\nvsupply vin 0 $vin\nvhold_v2 v2 0 0\nvhold_vout vout 0 $vout\nvhold_sense sense 0 $vout\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\n"
    append deck [format "dc vhold_v2 %.6f %.6f 1m\nwrdata pass.txt i(vhold_vout)\n" [expr {max($vin - 2.5, 0.0)}] [expr {$vin - 0.2}]]
    append deck "alter vhold_vout dc=[expr {$vout - 0.1}]\n"
    append deck [format "dc vhold_v2 %.6f %.6f 1m\nwrdata pass_low_drain.txt i(vhold_vout)\n" [expr {max($vin - 2.5, 0.0)}] [expr {$vin - 0.2}]]
    append deck ".endc\n.end\n"
    ngspice $dir pass_dc $deck
}

# Capacitances at a gate level, from the gate's current: Cgg with the gate driven, Cgd with the
# drain driven. The device's charges are not reciprocal, and the gate's charge is what the loop
# moves. Cgs (with Cgb, the well being on vin) is the rest of Cgg.
proc model::pass_capacitances {dir vin v2 vout name} {
    variable ac_command
    variable omega
    set deck [prologue "pass device capacitances, $name"]
    append deck "xpass vin v2 vout sense kholdo_pass\nvsupply vin 0 dc $vin ac 0\nvhold_v2 v2 0 dc $v2 ac 1\nvhold_vout vout 0 dc $vout ac 0\nvhold_sense sense 0 dc $vout ac 0\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
    append deck "$ac_command\nwrdata pass_gate_$name.txt i(vhold_v2)\n"
    append deck "alter vhold_v2 acmag=0\nalter vhold_vout acmag=1\n"
    append deck "$ac_command\nwrdata pass_drain_$name.txt i(vhold_v2) i(vhold_vout)\n"
    append deck ".endc\n.end\n"
    ngspice $dir pass_ac_$name $deck
    set gate [lindex [measure::read_table [file join $dir pass_gate_$name.txt] 3] 0]
    set drain [lindex [measure::read_table [file join $dir pass_drain_$name.txt] 5] 0]
    set cgg [expr {-[lindex $gate 2] / $omega}]
    set cgd [expr {[lindex $drain 2] / $omega}]
    set cdd [expr {-[lindex $drain 4] / $omega}]
    dict create cgs [expr {$cgg - $cgd}] cgd $cgd cdrain [expr {$cdd - $cgd}]
}

# DIVIDER ALONE

proc model::divider {dir vout} {
    variable ac_command
    variable omega
    set deck [prologue "divider"]
    append deck "xdivider vout tap 0 kholdo_divider\nvhold_vout vout 0 dc $vout ac 0\nitap 0 tap dc 0 ac 1\n"
    append deck ".control\nset wr_singlescale\nset wr_vecnames\nop\n"
    append deck [echo_lines {tap v(tap) current -i(vhold_vout)}]
    append deck "$ac_command\nwrdata divider_tap.txt v(tap)\n.endc\n.end\n"
    set values [echoed [ngspice $dir divider $deck] {tap current}]
    set total [expr {$vout / [dict get $values current]}]
    set r2 [expr {$total * [dict get $values tap] / $vout}]
    set row [lindex [measure::read_table [file join $dir divider_tap.txt] 3] 0]
    set admittance [measure::cdiv {1.0 0.0} [lrange $row 1 2]]
    dict create r1 [expr {$total - $r2}] r2 $r2 ctap [expr {[lindex $admittance 1] / $omega}]
}

# FITTED PARAMETERS

proc model::fit_parameters {dir ops ut} {
    variable reference
    variable light
    variable heavy
    variable pass_sweep
    variable omega
    set levels [dict get $ops $heavy]
    dict set levels fb [dict get $levels tap]
    set vin [dict get $levels vin]
    set vout [dict get $levels vout]
    set p {}

    # input stage
    core_sweeps $dir $levels [dict get $ops $light v2]
    set input [curve [file join $dir input_stage.txt] 2]
    set input [lmap point $input {list [expr {[lindex $point 0] - $reference}] [lindex $point 1]}]
    set stage [fit::tanh_stage $input 0.01]
    set output [curve [file join $dir input_output.txt] 2]
    set v1 [dict get $levels v1]
    set go1 [expr {-[fit::slope $output [expr {$v1 - 0.02}] [expr {$v1 + 0.02}]]}]
    if {!($go1 > 0)} {
        error "model bench: the input stage's output conductance came out as $go1"
    }
    set v1q [fit::crossing $output 0.0]
    # The sweep across vd held v1 at its level, so the tanh's crossing carries the output conductance's current.
    set balance [expr {($v1 - $v1q) * $go1 / [dict get $stage itail]}]
    dict set p itail [dict get $stage itail]
    dict set p vlin1 [dict get $stage vlin]
    dict set p vos1 [expr {[dict get $stage vos] - [dict get $stage vlin] * 0.5 * log((1 + $balance) / (1 - $balance))}]
    dict set p v1q $v1q
    dict set p ro1 [expr {1.0 / $go1}]

    # gain stage
    # The law is fitted up to four times the load current: above some eight times, the input
    # device leaves saturation at the slow corners and the mirror's current flattens.
    set heavy_curve [curve [file join $dir gain_heavy.txt] 3]
    set light_curve [curve [file join $dir gain_light.txt] 2]
    set isink [expr {-[lindex $heavy_curve 0 1]}]
    if {!($isink > 0)} {
        error "model bench: the gain stage sinks no current with v1 low"
    }
    set up [lmap point $heavy_curve {
        set current [expr {[lindex $point 1] + $isink}]
        if {$current < 0.05 * $isink || $current > 4 * $isink} continue
        list [lindex $point 0] $current
    }]
    set law [fit::ln2_law $up $ut]
    foreach {key name} {is is2 vt vt2 n n2} {
        dict set p $name [dict get $law $key]
    }
    dict set p gain_fit_error [dict get $law rms_error]
    dict set p isink $isink
    set v2_light [dict get $ops $light v2]
    set v2_heavy [dict get $levels v2]
    set shift [expr {[fit::interpolate $heavy_curve $v1] - [fit::interpolate $light_curve $v1]}]
    set go2 [expr {$shift / ($v2_light - $v2_heavy)}]
    if {!($go2 > 0)} {
        error "model bench: the gain stage's output conductance came out as $go2"
    }
    dict set p ro2 [expr {1.0 / $go2}]
    dict set p v2q $v2_heavy

    # feed-forward device
    set ff [lmap row [measure::read_table [file join $dir gain_heavy.txt] 3] {
        set current [expr {-[lindex $row 2]}]
        if {$current < 1e-6 || $current > 1e-3} continue
        list [lindex $row 0] $current
    }]
    set law [fit::ln2_law $ff $ut]
    foreach {key name} {is isf vt vtf n nf} {
        dict set p $name [dict get $law $key]
    }
    dict set p feedforward_fit_error [dict get $law rms_error]
    set ff_output [curve [file join $dir feedforward_output.txt] 2 1 -1]
    set gds [fit::slope $ff_output [expr {$vout - 0.05}] [expr {$vout + 0.05}]]
    set iff [fit::ln2_current $law $ut $v1]
    dict set p lambdaf [expr {max($gds / $iff, 0.0)}]
    dict set p vdsf $vout

    # compensation and node capacitances
    set y [core_admittances $dir $levels]
    set branch1 [fit::series_rc [measure::cmul {-1.0 0.0} [dict get $y v1 vout]] $omega]
    set branch2 [fit::series_rc [measure::cmul {-1.0 0.0} [dict get $y v2 vout]] $omega]
    dict set p rm1 [dict get $branch1 r]
    dict set p cm1 [dict get $branch1 c]
    dict set p rm2 [dict get $branch2 r]
    dict set p cm2 [dict get $branch2 c]
    set y1 [fit::series_rc_admittance [dict get $branch1 r] [dict get $branch1 c] $omega]
    set y2 [fit::series_rc_admittance [dict get $branch2 r] [dict get $branch2 c] $omega]
    dict set p co1 [expr {([lindex [dict get $y v1 v1] 1] - [lindex $y1 1]) / $omega}]
    dict set p co2 [expr {([lindex [dict get $y v2 v2] 1] - [lindex $y2 1]) / $omega}]
    dict set p cfb [expr {[lindex [dict get $y fb fb] 1] / $omega}]
    set core_out [expr {([lindex [dict get $y vout vout] 1] - [lindex $y1 1] - [lindex $y2 1]) / $omega}]

    # pass device
    pass_sweeps $dir $vin $vout
    set sweep [curve [file join $dir pass.txt] 2]
    set points [lmap point $sweep {
        lassign $point v2 current
        if {$current < [lindex $pass_sweep 0] || $current > [lindex $pass_sweep 1]} continue
        list [expr {$vin - $v2}] $current
    }]
    set law [fit::ln2_law [lsort -real -index 0 $points] $ut]
    foreach {key name} {is isp vt vtp n np} {
        dict set p $name [dict get $law $key]
    }
    dict set p pass_fit_error [dict get $law rms_error]
    set low_drain [curve [file join $dir pass_low_drain.txt] 2]
    set current_heavy [fit::interpolate $sweep $v2_heavy]
    set current_more [fit::interpolate $low_drain $v2_heavy]
    dict set p lambdap [expr {max(($current_more / $current_heavy - 1) / 0.1, 0.0)}]
    dict set p vsdp [expr {$vin - $vout}]
    foreach name {light heavy} level [list $v2_light $v2_heavy] {
        set c [pass_capacitances $dir $vin $level $vout $name]
        dict set p vsg_$name [expr {$vin - $level}]
        dict set p cgs_$name [dict get $c cgs]
        dict set p cgd_$name [dict get $c cgd]
        dict set p cdrain_$name [dict get $c cdrain]
    }
    dict set p cout [expr {$core_out + [dict get $p cdrain_heavy]}]

    # divider
    dict for {name value} [divider $dir $vout] {
        dict set p $name $value
    }
    return $p
}

proc model::check_parameters {p} {
    foreach name {itail vlin1 ro1 co1 is2 n2 isink ro2 co2 isf nf isp np rm1 cm1 rm2 cm2 r1 r2 cfb ctap
                  cgs_light cgs_heavy cgd_light cgd_heavy} {
        if {!([dict get $p $name] > 0)} {
            error "model bench: $name came out as [dict get $p $name]"
        }
    }
}

# The model card. Names that the Verilog-A module does not have stay in the report only.
proc model::card {p} {
    set names {itail vlin1 vos1 v1q ro1 co1 is2 vt2 n2 isink v2q ro2 co2 isf vtf nf lambdaf vdsf
               isp vtp np lambdap vsdp vsg_light vsg_heavy cgs_light cgs_heavy cgd_light cgd_heavy cout
               rm1 cm1 rm2 cm2 r1 r2 cfb ctap}
    set text ".model kholdo_fit kholdo_model\n"
    foreach name $names {
        append text [format "+ %s=%.9g\n" $name [dict get $p $name]]
    }
    return $text
}

# STEP AND LOOP ON BOTH
# The model's decks are the regulator's own benches with the model in place of kholdo.

# The frame's node set names the transistors' inner nodes, so the model's decks clear it and give
# their own: the model's operating point fails from all nodes at zero where the bias currents are low.
proc model::model_settings {dir} {
    return ".include $dir/model.params\n.param regulating_hint=0\n.nodeset v(vout)=1.2 v(tap)=0.6\n"
}

proc model::bench_deck {bench instance extra} {
    set deck [command::bench_deck $bench]
    if {$instance ne ""} {
        if {![regsub -line {^xdut .* kholdo$} $deck $instance deck]} {
            error "model bench: the $bench bench has no xdut kholdo line"
        }
    }
    return "$deck\n$extra"
}

proc model::undershoot {dir deck} {
    set start [measure::deck_param $deck step_start]
    set stop [measure::deck_param $deck step_end]
    expr {1e3 * [measure::drop [curve [file join $dir vout.txt] 2] $start $stop]}
}

proc model::step {dir name instance extra} {
    set run [file join $dir $name]
    file mkdir $run
    spiceinit $run
    ngspice $run load_step [bench_deck load_step $instance $extra]
    undershoot $run [file join $run load_step.sp]
}

proc model::phase_margin {dir load} {
    set run [file join $dir model_loop_$load]
    file mkdir $run
    spiceinit $run
    set instance "nregulator vin 0 vref fb tap vout kholdo_fit"
    ngspice $run loop [bench_deck loop $instance "[model_settings $dir].param iload=$load\n"]
    set gain [measure::loop_gain [measure::read_table [file join $run loop_voltage.txt] 3] \
                                 [measure::read_table [file join $run loop_current.txt] 3]]
    set peaking [measure::peaking [measure::read_table [file join $run output_impedance.txt] 3] \
                     [measure::deck_param [file join $run loop.sp] load_capacitance] 1e3 1e9]
    list [dict get [measure::margins $gain] phase_margin_deg] $peaking
}

proc model::main {} {
    variable light
    variable heavy
    variable gm_currents
    set dir [env SIGNOFF_DIR]
    spiceinit $dir
    set ut [fit::thermal_voltage [env SIGNOFF_TEMP]]

    set ops [dict create]
    foreach load [list $light $heavy] {
        dict set ops $load [operating_point $dir $load]
    }
    set p [fit_parameters $dir $ops $ut]
    check_parameters $p
    write [file join $dir model.params] [card $p]
    set report ""
    dict for {name value} $p {
        append report [format "%-22s %.6g\n" $name $value]
    }
    write [file join $dir model_report.txt] $report

    set transistors [step $dir transistors "" ""]
    set instance "nregulator vin 0 vref tap tap vout kholdo_fit"
    set model [step $dir model $instance [model_settings $dir]]

    set pass [dict create is [dict get $p isp] vt [dict get $p vtp] n [dict get $p np]]
    foreach current $gm_currents {
        puts [format "pass_gm_%s_ms = %.6g" [string map {. p} [format %g [expr {$current * 1e3}]]] \
                  [expr {1e3 * [fit::ln2_gm_at_current $pass $ut $current]}]]
    }
    set worst Inf
    foreach load [list $light $heavy] label {light heavy} {
        lassign [phase_margin $dir $load] margin peaking
        puts [format "model_phase_margin_%s_deg = %.6g" $label $margin]
        puts [format "model_output_peaking_%s = %.6g" $label $peaking]
        set worst [expr {min($worst, $margin)}]
    }
    puts [format "model_phase_margin_deg = %.6g" $worst]
    puts [format "transistor_undershoot_mv = %.6g" $transistors]
    puts [format "model_undershoot_mv = %.6g" $model]
    puts [format "undershoot_error_pct = %.6g" [fit::error_pct $model $transistors]]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {model::main} message]} {
        puts stderr $message
        exit 1
    }
}
