source [file join [file dirname [file normalize [info script]]] draw_sch.tcl]

set out $draw::header
append out [draw::text -400 -640 "Typed out by schematic/generate/sch_level_shifter.tcl; edit the script, not this file." 0.3]
append out [draw::text -400 -560 "Cross-coupled hv PMOS latch on vin with hv NMOS inputs, driven by in and by its inverse on dvdd." 0.3]
append out [draw::text -400 -525 "A weak long-channel pull-down on out (gate out_b) and two MIM capacitors skew the latch, so it settles" 0.3]
append out [draw::text -400 -495 "at out = 0 and out_b = vin when vin ramps up without dvdd." 0.3]
append out [draw::pins -400 -400 {ipin in iopin dvdd iopin vin iopin vss opin out opin out_b}]

set pmos_y -250
set nmos_y 150
append out [draw::mos pmos Minv_p 0 $pmos_y in_b in dvdd dvdd 2u 0.4u 1 \
    "2u/0.4u: drives in_b to dvdd within ns at 1.08 V"]
append out [draw::mos nmos Minv_n 0 $nmos_y in_b in vss vss 1u 0.45u 1 \
    "1u/0.45u: inverter on dvdd, no DC path at either input level"]
append out [draw::mos pmos Mlatch 450 $pmos_y out_b out vin vin 0.3u 3u 1 \
    "0.3u/3u: weak, so a 1.08 V input wins against 3.6 V"]
append out [draw::mos pmos Mlatch_b 900 $pmos_y out out_b vin vin 0.3u 3u 1 \
    "0.3u/3u: as Mlatch, rise under 90 ns into 150 fF"]
append out [draw::mos nmos Min 450 $nmos_y out_b in vss vss 3u 0.45u 1 \
    "3u/0.45u: still switches at 0.5u (ss, -20 C, 1.08 V in, 3.6 V vin)"]
append out [draw::mos nmos Min_b 900 $nmos_y out in_b vss vss 3u 0.45u 1 \
    "3u/0.45u: as Min"]
append out [draw::mos nmos Mskew 1350 $nmos_y out out_b vss vss 0.3u 4u 1 \
    "0.3u/4u, gate out_b: pulls out low without dvdd, off while out is high"]
append out [draw::cap Cout_b 1450 $pmos_y vin out_b 7u 7u \
    "75 fF to vin: out_b follows a vin ramp"]
append out [draw::cap Cout 2000 $pmos_y out vss 10u 10u \
    "150 fF to vss: out stays under 0.04 V in a 1 us vin ramp"]

draw::save $argv kholdo_level_shifter.sch $out
