import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
from draw_sch import *

out = HEADER
out += text(-400, -640, "Typed out by schematic/generate/sch_test_switches.py; edit the script, not this file.", 0.3)
out += text(-400, -560, "Test-mode switches, all hv: NMOS switch v1 to vss (v1_low), NMOS switch v2 to vss (pass), PMOS switch v2 to vin (off_b),", 0.3)
out += text(-400, -525, "and v1 to atest through a CMOS transmission gate (tsel, tsel_b) in series with 200 kohm of rppd.", 0.3)
out += pins(-400, -400, [("iopin", "v1"), ("iopin", "v2"), ("iopin", "vin"), ("iopin", "vss"), ("iopin", "atest"),
                         ("ipin", "v1_low"), ("ipin", "pass"), ("ipin", "off_b"), ("ipin", "tsel"), ("ipin", "tsel_b")])
P, N = -250, 150
out += mos("nmos", "Mv1", 0, N, "v1", "v1_low", "vss", "vss", "4u", "0.45u", 2,
           "4u/0.45u, 2 fingers: v1 at 15 mV with 20 uA (ss, 85 C, vin 2.0 V)")
out += mos("nmos", "Mv2_n", 550, N, "v2", "pass", "vss", "vss", "6u", "0.45u", 2,
           "6u/0.45u, 2 fingers: v2 at 18 mV with 20 uA even at vin 1.3 V")
out += mos("pmos", "Mv2_p", 550, P, "v2", "off_b", "vin", "vin", "2u", "0.4u", 1,
           "2u/0.4u: 10 pF from 0 to vin - 50 mV in 0.3 us")
out += mos("nmos", "Mtg_n", 1100, N, "v1", "tsel", "tg", "vss", "2u", "0.45u", 1,
           "2u/0.45u: passes the low end of v1")
out += mos("pmos", "Mtg_p", 1100, P, "v1", "tsel_b", "tg", "vin", "4u", "0.4u", 1,
           "4u/0.4u: passes the high end, gate under 11 kohm over 0.5 to 1.5 V at vin 2.0 V")
out += res("Ratest", 1700, N, "tg", "atest", "vss", "0.5e-6", "393.5e-6", 0,
           "0.5u/393.5u, 200 kohm: a 10 pF pin at 0 V draws 4 uA from v1 at 0.8 V")
open(os.path.join(here, "..", "kholdo_test_switches.sch"), "w").write(out)
