set out [file join build layout]
file mkdir $out

# HELPERS
# box in um, rounded to the nanometre
proc setbox {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}

proc rect {layer x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    paint $layer
}

proc horizontal {layer y x1 x2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vertical {layer x y1 y2 {width 0.6}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# The kit's via procedures read the box in internal units, as its device procedures set them
proc kit_via {level x1 y1 x2 y2} {
    setbox $x1 $y1 $x2 $y2
    units internal
    sg13g2::via${level}_draw
    units microns
}

# One cut of via1 to via4 with its two metals
proc via {level x y} {
    kit_via $level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Pads of 0.45 um on the inner metals of a stack meet the minimum area
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        foreach metal [list m$level m[expr {$level + 1}]] {
            rect $metal [expr {$x - 0.225}] [expr {$y - 0.225}] [expr {$x + 0.225}] [expr {$y + 0.225}]
        }
        via $level $x $y
    }
}

# The kit's rings are 0.3 um of diffusion, which leaves their thick oxide under its
# minimum width of 0.86 um. Each side gets 0.4 um of diffusion, and an N-well ring gets
# N-well 0.7 um past it.
proc ring {x1 y1 x2 y2 kind} {
    setbox $x1 $y1 $x2 $y2
    if {$kind eq "ptap"} {
        sg13g2::hvsubconn_guard_draw
        set diffusion hvpsd
    } else {
        sg13g2::hvnwell_draw
        set diffusion hvnsd
        rect nwell [expr {$x1 - 0.9}] [expr {$y1 - 0.9}] [expr {$x2 + 0.9}] [expr {$y2 + 0.9}]
    }
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y1 + 0.2}]
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y2 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    rect $diffusion [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x1 + 0.2}] [expr {$y2 + 0.2}]
    rect $diffusion [expr {$x2 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
}

# TopVia1 from Metal5 to TopMetal1, with TopMetal1 at its minimum width of 1.64 um
proc topvia {x y} {
    rect m5 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
    rect m6 [expr {$x - 0.85}] [expr {$y - 0.85}] [expr {$x + 0.85}] [expr {$y + 0.85}]
    kit_via 5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

proc label_port {name layer x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
    select area label
    port make
    select clear
}

# A device is a cell of its own, drawn by the kit and placed by its centre. The cells carry the
# core's name, so that Magic finds no file of the same name to load instead.
proc device {cell procedure parameters} {
    load kholdo_core_$cell
    box values 0 0 0 0
    sg13g2::${procedure}_draw $parameters
    load kholdo_core
}

proc place {cell x y} {
    box values 0 0 0 0
    getcell kholdo_core_$cell child 0 0 parent ${x}um ${y}um
}

# MOS GEOMETRY
# Diffusion strip k and gate finger j of a kit device with nf fingers, centred at x
proc pitch {length} { expr {$length + 0.38} }
proc strip_x {x length fingers k} { expr {$x + ($k - $fingers / 2.0) * [pitch $length]} }
proc finger_x {x length fingers j} { expr {$x + ($j - ($fingers - 1) / 2.0) * [pitch $length]} }
proc pad_y {y width side} { expr {$y + $side * ($width / 2.0 + 0.22)} }

# Via2 from each chosen strip to an m3 bus at height bus_y, and the bus itself
proc strips_to_bus {x length fingers strips bus_y {extra {}}} {
    set xs {}
    foreach k $strips {
        set sx [strip_x $x $length $fingers $k]
        via 2 $sx $bus_y
        lappend xs $sx
    }
    set xs [concat $xs $extra]
    horizontal m3 $bus_y [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
}

proc gates_to_bus {x y length width fingers gates side {bus_x1 {}} {bus_x2 {}}} {
    set py [pad_y $y $width $side]
    set xs {}
    foreach j $gates {
        set gx [finger_x $x $length $fingers $j]
        via 2 $gx $py
        lappend xs $gx
    }
    if {$bus_x1 eq {}} { set bus_x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] }
    if {$bus_x2 eq {}} { set bus_x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] }
    horizontal m3 $py $bus_x1 $bus_x2 0.8
}

# Dummy finger j: its gate pad joined in Metal2 to the outer strip k
proc tie_dummy {x y length width fingers j k side} {
    set gx [finger_x $x $length $fingers $j]
    set sx [strip_x $x $length $fingers $k]
    set py [pad_y $y $width $side]
    set inner [expr {$y + $side * ($width / 2.0 - 0.3)}]
    set x1 [expr {min($gx, $sx) - 0.1}]
    set x2 [expr {max($gx, $sx) + 0.1}]
    rect m2 $x1 [expr {min($py, $inner) - 0.145}] $x2 [expr {max($py, $inner) + 0.145}]
}

# A Metal1 pad on a kit ring (0.16 um wide) and the stack up to Metal4
proc ring_tap {x y} {
    rect m1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $x $y 1 4
}

load kholdo_core

# DEVICE CELLS
set pmos [sg13g2::sg13_hv_pmos_defaults]
set nmos [sg13g2::sg13_hv_nmos_defaults]
device pair_row sg13_hv_pmos [dict merge $pmos {w 25 l 1.5 nf 10 guard 0 doports 0}]
device tail sg13_hv_pmos [dict merge $pmos {w 4 l 4 nf 10 guard 0 doports 0}]
device mirror sg13_hv_pmos [dict merge $pmos {w 2.5 l 2 nf 4 guard 0 doports 0}]
device load_mirror sg13_hv_nmos [dict merge $nmos {w 5 l 4 nf 10 guard 0 doports 0}]
device gain_input sg13_hv_nmos [dict merge $nmos {w 5.33 l 4 nf 1 guard 0 doports 0}]
device feedforward sg13_hv_nmos [dict merge $nmos {w 10 l 4 nf 6 guard 0 doports 0}]
device gain_load sg13_hv_nmos [dict merge $nmos {w 4 l 4 nf 4 guard 0 doports 0}]
device rm1 rppd [dict merge [sg13g2::rppd_defaults] {w 1 l 3 nx 3 bar 0 guard 0 doports 0}]
device rm2 rppd [dict merge [sg13g2::rppd_defaults] {w 1 l 4 nx 3 bar 0 guard 0 doports 0}]
device cm1 cap_cmim [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30 nx 5 ny 5 doports 0}]
device cm2 cap_cmim [dict merge [sg13g2::cap_cmim_defaults] {w 30 l 30 nx 1 ny 7 doports 0}]

# ROUTING PLAN
# One Metal4 line a net on the east side joins the blocks. Between the NMOS and PMOS bands runs a
# channel of Metal3 tracks, which the devices reach by Metal4 drops. The vss line runs between fb
# and v1 as a shield.
set nets {vin tail pbias nbias vref fb vss v1 d1 pg v2}
set line_x {}
set index 0
foreach net $nets {
    dict set line_x $net [expr {163.0 + 1.6 * $index}]
    incr index
}
set vout_x 194.5
set bar_bottom 166.0
set bar_top 274.0
set channel_y {}
set index 0
foreach net {vss vin tail pbias nbias v1 d1 pg v2 vout} {
    dict set channel_y $net [expr {185.0 + 1.2 * $index}]
    incr index
}

proc line {net} { dict get $::line_x $net }
proc track {net} { dict get $::channel_y $net }

# Metal4 drop from a Metal3 bus at (x, y) to the channel track of net
proc drop {net x y} {
    via 3 $x $y
    via 3 $x [track $net]
    vertical m4 $x [expr {min($y, [track $net]) - 0.15}] [expr {max($y, [track $net]) + 0.15}] 0.6
}

foreach net $nets {
    vertical m4 [line $net] $bar_bottom $bar_top 0.8
}
foreach net {vss vin tail pbias nbias v1 d1 pg v2} {
    horizontal m3 [track $net] 31.0 [expr {[line $net] + 0.4}]
    via 3 [line $net] [track $net]
}
horizontal m3 [track vout] 100.0 [expr {$vout_x + 0.4}]

# CAPACITORS
# Bottom plates (Metal5) on vout, top plates (TopMetal1) to the resistors
place cm2 15.6 111.3
place cm1 [expr {33.2 + 79.2}] 79.5
rect m5 0.0 -3.5 196.0 0.8
vertical m4 $vout_x -3.2 [expr {[track vout] + 0.3}] 0.8
via 4 $vout_x -2.0
via 4 $vout_x -1.0
via 3 $vout_x [track vout]

# Each column's top plates end in a TopMetal1 strip 1.64 um wide, 0.9 um past the last
# unit. The straps start 1.64 um above the plates, and the strips are carried up to them.
proc column_strip {x y1 y2} { rect m6 [expr {$x - 0.82}] $y1 [expr {$x + 0.82}] $y2 }

# n1 strap over Cm1, tab to the stack below Rm1
set rm1_x 44.0
set resistor_y 176.0
foreach column {0 1 2 3 4} {
    column_strip [expr {48.8 + 31.8 * $column}] 158.9 160.4
}
rect m6 34.0 160.2 190.8 163.4
rect m6 [expr {$rm1_x - 1.3}] 160.2 [expr {$rm1_x + 1.3}] 165.4
topvia $rm1_x 164.5
stack $rm1_x 164.5 2 5

# RM2 ABOVE CM2
# n2 from the top end of the Cm2 column. v2 and the ring's vss drop to the channel west of the
# NMOS band, so that neither passes the input pair.
set rm2_x 15.6
set rm2_y 232.0
column_strip $rm2_x 222.5 224.0
rect m6 12.0 223.4 19.2 226.6
topvia $rm2_x 225.0
stack $rm2_x 225.0 2 5
place rm2 $rm2_x $rm2_y
ring 11.1 227.6 20.1 237.0 ptap

# NMOS BAND
# Rm1 with a dummy bar at each side, then the load mirror, MIN, MFF and the gain-stage load
set gate_y 180.0
set load_mirror_x 70.0
set load_mirror_y [expr {$gate_y - 2.72}]
set gain_input_x 98.0
set gain_input_y [expr {$gate_y - 2.885}]
set feedforward_x 118.0
set feedforward_y [expr {$gate_y - 5.22}]
set gain_load_x 143.0
set gain_load_y [expr {$gate_y - 2.22}]

place rm1 $rm1_x $resistor_y
place load_mirror $load_mirror_x $load_mirror_y
place gain_input $gain_input_x $gain_input_y
place feedforward $feedforward_x $feedforward_y
place gain_load $gain_load_x $gain_load_y

# substrate ring of the band
ring 34.0 167.5 155.0 183.0 ptap

# live bars to their stacks, dummy bars shorted
foreach {x y half stack_y} [list $rm1_x $resistor_y 1.74 164.5 $rm2_x $rm2_y 2.24 225.0] {
    set bottom [expr {$y - $half}]
    set top [expr {$y + $half}]
    vertical m2 $x [expr {$stack_y - 0.2}] $bottom 0.6
    via 2 $x $top
    foreach dx {-1.48 1.48} {
        set dummy [expr {$x + $dx}]
        set outer [expr {$dummy + ($dx < 0 ? -0.5 : 0.5)}]
        rect m1 [expr {min($dummy, $outer) - 0.05}] [expr {$bottom - 0.145}] [expr {max($dummy, $outer) + 0.05}] [expr {$bottom + 0.145}]
        rect m1 [expr {min($dummy, $outer) - 0.05}] [expr {$top - 0.145}] [expr {max($dummy, $outer) + 0.05}] [expr {$top + 0.145}]
        vertical m1 $outer [expr {$bottom - 0.145}] [expr {$top + 0.145}] 0.3
    }
}
horizontal m3 [expr {$resistor_y + 1.74}] [expr {$rm1_x - 0.3}] [expr {$rm1_x + 0.3}]
drop v1 $rm1_x [expr {$resistor_y + 1.74}]
set v2_y [expr {$rm2_y + 2.24}]
set v2_drop_x 31.6
set vss_drop_x 32.8
horizontal m3 $v2_y [expr {$rm2_x - 0.3}] [expr {$v2_drop_x + 0.3}]
drop v2 $v2_drop_x $v2_y

# dummy bars to the rings, and Rm1's east one to the load mirror's outer strip
horizontal m1 $resistor_y 34.0 [expr {$rm1_x - 1.98}] 0.3
horizontal m1 $resistor_y [expr {$rm1_x + 1.98}] [expr {[strip_x $load_mirror_x 4 10 0] + 0.15}] 0.3
horizontal m1 $rm2_y 11.1 [expr {$rm2_x - 1.98}] 0.3
horizontal m1 $rm2_y [expr {$rm2_x + 1.98}] 20.1 0.3
ring_tap 20.1 233.0
horizontal m3 233.0 20.1 [expr {$vss_drop_x + 0.3}]
drop vss $vss_drop_x 233.0

# load mirror: dummy, MLOAD_OUT x2, MLOAD_DIODE x4, MLOAD_OUT x2, dummy (ABBA by finger pairs)
strips_to_bus $load_mirror_x 4 10 {0 1 3 5 7 9 10} [expr {$load_mirror_y - 1.6}]
strips_to_bus $load_mirror_x 4 10 {2 8} $load_mirror_y [expr {$load_mirror_x - 17.0}]
strips_to_bus $load_mirror_x 4 10 {4 6} [expr {$load_mirror_y + 1.6}] [expr {$load_mirror_x - 15.0}]
gates_to_bus $load_mirror_x $load_mirror_y 4 5 10 {1 2 3 4 5 6 7 8} 1
tie_dummy $load_mirror_x $load_mirror_y 4 5 10 0 0 -1
tie_dummy $load_mirror_x $load_mirror_y 4 5 10 9 10 -1
drop vss [expr {$load_mirror_x - 19.0}] [expr {$load_mirror_y - 1.6}]
drop v1 [expr {$load_mirror_x - 17.0}] $load_mirror_y
drop d1 [expr {$load_mirror_x - 15.0}] [expr {$load_mirror_y + 1.6}]
drop d1 [expr {$load_mirror_x + 15.0}] $gate_y

# MIN and MFF share the gate bus on v1
strips_to_bus $gain_input_x 4 1 {0} [expr {$gain_input_y - 1.5}] [expr {$gain_input_x - 2.0}]
strips_to_bus $gain_input_x 4 1 {1} [expr {$gain_input_y + 1.2}] [expr {$gain_input_x + 2.0}]
strips_to_bus $feedforward_x 4 6 {0 2 4 6} [expr {$feedforward_y - 2.8}]
strips_to_bus $feedforward_x 4 6 {1 3 5} [expr {$feedforward_y + 2.2}]
gates_to_bus $gain_input_x $gain_input_y 4 5.33 1 {0} 1 [expr {$gain_input_x - 2.5}] [expr {$feedforward_x + 11.3}]
gates_to_bus $feedforward_x $feedforward_y 4 10 6 {0 1 2 3 4 5} 1 [expr {$gain_input_x - 2.5}] [expr {$feedforward_x + 11.3}]
drop vss [expr {$gain_input_x - 2.0}] [expr {$gain_input_y - 1.5}]
drop pg [expr {$gain_input_x + 2.0}] [expr {$gain_input_y + 1.2}]
drop vss [expr {$feedforward_x - 10.0}] [expr {$feedforward_y - 2.8}]
drop vout [expr {$feedforward_x + 4.0}] [expr {$feedforward_y + 2.2}]
drop v1 [expr {$feedforward_x - 4.0}] $gate_y

# gain-stage load
strips_to_bus $gain_load_x 4 4 {0 2 4} [expr {$gain_load_y - 1.2}]
strips_to_bus $gain_load_x 4 4 {1 3} [expr {$gain_load_y + 1.1}] [expr {$gain_load_x + 6.0}]
gates_to_bus $gain_load_x $gain_load_y 4 4 4 {0 1 2 3} 1
drop vss [expr {$gain_load_x - 6.0}] [expr {$gain_load_y - 1.2}]
drop v2 [expr {$gain_load_x + 6.0}] [expr {$gain_load_y + 1.1}]
drop nbias [expr {$gain_load_x + 2.0}] $gate_y

# ring to vss where a drop crosses its top side
ring_tap [expr {$feedforward_x - 10.0}] 183.0

# PMOS BAND (N-well on vin)
set pmos_y 203.0
set tail_x 70.0
set mirror_x 100.0
place tail $tail_x $pmos_y
place mirror $mirror_x $pmos_y
ring 44.0 196.5 108.0 209.5 ntap

# MTAIL
strips_to_bus $tail_x 4 10 {0 2 4 6 8 10} [expr {$pmos_y - 1.0}]
strips_to_bus $tail_x 4 10 {1 3 5 7 9} [expr {$pmos_y + 1.0}]
gates_to_bus $tail_x $pmos_y 4 4 10 {0 1 2 3 4 5 6 7 8 9} -1
drop vin [expr {$tail_x + 19.0}] [expr {$pmos_y - 1.0}]
drop tail [expr {$tail_x + 17.0}] [expr {$pmos_y + 1.0}]
drop pbias [expr {$tail_x + 13.0}] [pad_y $pmos_y 4 -1]

# gain-stage mirror 1:3, the diode finger on strip 0, strips 1 and 3 on vin, 2 and 4 on v2
strips_to_bus $mirror_x 2 4 {1 3} [expr {$pmos_y - 0.7}] [expr {$mirror_x + 4.0}]
strips_to_bus $mirror_x 2 4 {2 4} [expr {$pmos_y + 0.2}] [expr {$mirror_x + 5.5}]
set diode_x [strip_x $mirror_x 2 4 0]
via 2 $diode_x $pmos_y
gates_to_bus $mirror_x $pmos_y 2 2.5 4 {0 1 2 3} 1 [expr {$mirror_x - 6.3}]
vertical m3 $diode_x [expr {$pmos_y - 0.3}] [pad_y $pmos_y 2.5 1] 0.6
drop vin [expr {$mirror_x + 4.0}] [expr {$pmos_y - 0.7}]
drop v2 [expr {$mirror_x + 5.5}] [expr {$pmos_y + 0.2}]
drop pg [expr {$mirror_x - 6.0}] [pad_y $pmos_y 2.5 1]

# well ring to vin
ring_tap [expr {$tail_x + 19.0}] 196.5

# INPUT PAIR (own N-well on tail)
# Upper row: dummy, MREF x2, MFB x4, MREF x2, dummy. The lower row is crossed. Each row has a
# bus on tail, v1 and d1, and the gate buses run above, between and below the rows.
set pair_x 140.0
set pair_y 243.0
set row_pitch 26.53
set upper [expr {$pair_y + $row_pitch / 2.0}]
set lower [expr {$pair_y - $row_pitch / 2.0}]
place pair_row $pair_x $upper
place pair_row $pair_x $lower
ring 128.8 [expr {$pair_y - 27.4}] 151.2 [expr {$pair_y + 27.4}] ntap

foreach {row_y v1_strips d1_strips} [list $upper {2 8} {4 6} $lower {4 6} {2 8}] {
    strips_to_bus $pair_x 1.5 10 {0 1 3 5 7 9 10} [expr {$row_y - 6.0}] [line tail]
    strips_to_bus $pair_x 1.5 10 $v1_strips $row_y [line v1]
    strips_to_bus $pair_x 1.5 10 $d1_strips [expr {$row_y + 6.0}] [line d1]
    via 3 [line tail] [expr {$row_y - 6.0}]
    via 3 [line v1] $row_y
    via 3 [line d1] [expr {$row_y + 6.0}]
    tie_dummy $pair_x $row_y 1.5 25 10 0 0 1
    tie_dummy $pair_x $row_y 1.5 25 10 9 10 1
}
gates_to_bus $pair_x $upper 1.5 25 10 {1 2 7 8} 1 {} [expr {[line vref] + 0.4}]
gates_to_bus $pair_x $lower 1.5 25 10 {3 4 5 6} -1 {} [expr {[line vref] + 0.4}]
set middle_y [pad_y $upper 25 -1]
foreach j {3 4 5 6} { via 2 [finger_x $pair_x 1.5 10 $j] $middle_y }
foreach j {1 2 7 8} { via 2 [finger_x $pair_x 1.5 10 $j] [pad_y $lower 25 1] }
rect m3 [expr {[finger_x $pair_x 1.5 10 1] - 0.3}] [expr {[pad_y $lower 25 1] - 0.15}] [expr {[line fb] + 0.4}] [expr {$middle_y + 0.15}]
via 3 [line vref] [pad_y $upper 25 1]
via 3 [line vref] [pad_y $lower 25 -1]
via 3 [line fb] $pair_y

# well ring to tail, under the lower row's tail bus
ring_tap 151.2 [expr {$lower - 6.0}]

# substrate ring of the pair to vss
set guard_y [expr {$pair_y + 3.5}]
ring 125.8 [expr {$pair_y - 30.4}] 154.2 [expr {$pair_y + 30.4}] ptap
ring_tap 154.2 $guard_y
horizontal m3 $guard_y 154.2 [expr {[line vss] + 0.4}]
via 3 [line vss] $guard_y

# PORTS
foreach net {vin vss pbias nbias vref fb v1 v2} {
    label_port $net m4 [line $net] [expr {$bar_top - 1.0}]
}
label_port vout m4 $vout_x [expr {[track vout] - 2.0}]

# OUTPUT
select top cell
puts "kholdo_core: [box values]"
gds write [file join $out kholdo_core_magic.gds]
quit -noprompt
