package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join [temporaryDirectory] layout-[pid]]

# KLayout runs the scripts under test and the helpers below, which write and read GDS
proc klayout {script args} {
    set defines {}
    foreach {name value} $args {
        lappend defines -rd $name=$value
    }
    exec klayout -b -r $script {*}$defines 2>@1
}

# Runs of the suite at the same time share the temporary folder, so each run writes its helpers
# and cases into a folder of its own, when they are used
proc write_helper {name text} {
    file mkdir $::cases
    set path [file join $::cases $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Boxes in um: layer datatype x1 y1 x2 y2, one a line
set writer {
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("case")
for line in open(boxes):
    fields = line.split()
    if not fields:
        continue
    layer = layout.layer(int(fields[0]), int(fields[1]))
    top.shapes(layer).insert(pya.DBox(*[float(value) for value in fields[2:6]]))
layout.write(output)
}

# Merged shapes of one layer, as bounding boxes in um, one a line
set reader {
import pya
layout = pya.Layout()
layout.read(input)
top = layout.top_cell()
region = pya.Region(top.begin_shapes_rec(layout.layer(int(layer), int(datatype)))).merged()
boxes = sorted((box.left, box.bottom, box.right, box.top) for box in (polygon.bbox() for polygon in region.each()))
for box in boxes:
    print("%.3f %.3f %.3f %.3f" % tuple(value * layout.dbu for value in box))
}

proc case_gds {name boxes} {
    set text [write_helper $name.txt $boxes]
    set gds [file join $::cases $name.gds]
    klayout [write_helper write_gds.py $::writer] boxes $text output $gds
    return $gds
}

proc shapes {gds layer datatype} {
    klayout [write_helper read_gds.py $::reader] input $gds layer $layer datatype $datatype
}

# EXTBLOCK FIX-UP
set extblock [file join $root layout add_extblock.py]

# one bar of 1 um by 3 um with its poly heads, as Magic writes it
set one_bar "5 0 0 -1.93 1 1.93\n128 0 0 -1.5 1 1.5\n"

test extblock-1 {the block covers the resistor's poly and 0.18 um around it} -body {
    set fixed [file join $cases one_bar_fixed.gds]
    klayout $extblock input [case_gds one_bar $one_bar] output $fixed
    shapes $fixed 111 0
} -result {-0.180 -2.110 1.180 2.110}

test extblock-2 {the input has no block, so the fix-up is what adds it} -body {
    shapes [case_gds one_bar $one_bar] 111 0
} -result {}

test extblock-3 {bars 0.3 um apart share one block, bars 1 um apart get one each} -body {
    set near [case_gds near "5 0 0 -2 1 2\n128 0 0 -1.5 1 1.5\n5 0 1.3 -2 2.3 2\n128 0 1.3 -1.5 2.3 1.5\n"]
    set far [case_gds far "5 0 0 -2 1 2\n128 0 0 -1.5 1 1.5\n5 0 2 -2 3 2\n128 0 2 -1.5 3 1.5\n"]
    klayout $extblock input $near output [file join $cases near_fixed.gds]
    klayout $extblock input $far output [file join $cases far_fixed.gds]
    list [shapes [file join $cases near_fixed.gds] 111 0] [shapes [file join $cases far_fixed.gds] 111 0]
} -result [list {-0.180 -2.180 2.480 2.180} "-0.180 -2.180 1.180 2.180\n1.820 -2.180 3.180 2.180"]

test extblock-4 {poly that is no resistor gets no block} -body {
    set fixed [file join $cases gate_fixed.gds]
    klayout $extblock input [case_gds gate "5 0 0 0 1 4\n5 0 5 0 6 4\n128 0 5 1 6 3\n"] output $fixed
    shapes $fixed 111 0
} -result {4.820 -0.180 6.180 4.180}

test extblock-5 {a layout without any resistor fails} -body {
    klayout $extblock input [case_gds no_resistor "5 0 0 0 1 4\n"] output [file join $cases no_resistor_fixed.gds]
} -returnCodes error -match glob -result {*no rppd body*}

test extblock-6 {a missing input fails} -body {
    klayout $extblock input [file join $cases missing.gds] output [file join $cases missing_fixed.gds]
} -returnCodes error -match glob -result {*Unable to open*}

# LAYOUT PICTURE
set plot [file join $root layout plot.py]

proc png_size {path} {
    set channel [open $path rb]
    set header [read $channel 24]
    close $channel
    if {[string range $header 1 3] ne "PNG"} {
        error "$path is no PNG"
    }
    binary scan [string range $header 16 23] II width height
    list $width $height
}

test plot-1 {a layout twice as tall as wide gives a picture of 720 by 1440 pixels} -body {
    set picture [file join $cases tall.png]
    klayout $plot input [case_gds tall "8 0 0 0 10 20\n"] output $picture
    png_size $picture
} -result {720 1440}

test plot-2 {a layout twice as wide as tall gives 720 by 360 pixels} -body {
    set picture [file join $cases wide.png]
    klayout $plot input [case_gds wide "8 0 0 0 20 10\n"] output $picture
    png_size $picture
} -result {720 360}

test plot-3 {a missing layout fails} -body {
    klayout $plot input [file join $cases missing.gds] output [file join $cases missing.png]
} -returnCodes error -match glob -result {*}

file delete -force $cases
cleanupTests
