import os
import sys

here = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, here)
from draw_sch import *

P, N1, N2, N3 = -250, 150, 400, 650
INV_P = "0.6u/0.4u: twice the NMOS width, near mid-rail threshold"
INV_N = "0.3u/0.45u: minimum hv NMOS, leakage only"
NAND2_N = "0.6u/0.45u: the series pair acts as one 0.3u device"
NAND3_N = "0.9u/0.45u: the series three act as one 0.3u device"
NAND_P = "0.6u/0.4u: as in the inverters"


def inverter(x, y, name, a, out):
    return (text(x - 60, y + P - 150, f"{out} = not {a}", 0.3)
            + mos("pmos", f"M{name}_p", x, y + P, out, a, "vin", "vin", "0.6u", "0.4u", 1, INV_P)
            + mos("nmos", f"M{name}_n", x, y + N1, out, a, "vss", "vss", "0.3u", "0.45u", 1, INV_N))


def nand2(x, y, name, a, b, out):
    middle = f"{name}_mid"
    return (text(x - 60, y + P - 150, f"{out} = nand({a}, {b})", 0.3)
            + mos("pmos", f"M{name}_pa", x, y + P, out, a, "vin", "vin", "0.6u", "0.4u", 1, NAND_P)
            + mos("pmos", f"M{name}_pb", x + 450, y + P, out, b, "vin", "vin", "0.6u", "0.4u", 1, NAND_P)
            + mos("nmos", f"M{name}_na", x, y + N1, out, a, middle, "vss", "0.6u", "0.45u", 1, NAND2_N)
            + mos("nmos", f"M{name}_nb", x, y + N2, middle, b, "vss", "vss", "0.6u", "0.45u", 1, NAND2_N))


out = HEADER
out += text(-400, -640, "Typed out by schematic/generate/sch_mode_logic.py; edit the script, not this file.", 0.3)
out += text(-400, -760, "Static hv CMOS gates on vin. Power down wins over every test mode because pass and tsel both need off_b (en and not", 0.3)
out += text(-400, -725, "power_down), so v2 is never tied to vin and to vss at once. With every input low, off follows vin from about 0.85 V.", 0.3)
out += pins(-400, -600, [("ipin", "en"), ("ipin", "pass_on"), ("ipin", "atest_on"), ("ipin", "power_down"),
                         ("iopin", "vin"), ("iopin", "vss"), ("opin", "off"), ("opin", "off_b"), ("opin", "pass"),
                         ("opin", "v1_low"), ("opin", "tsel"), ("opin", "tsel_b")])

# BAND A
out += inverter(0, 0, "pd", "power_down", "pd_b")
out += (text(390, P - 150, "off = nand(en, pd_b)", 0.3)
        + mos("pmos", "Moff_pa", 450, P, "off", "en", "vin", "vin", "2u", "0.4u", 1,
              "2u/0.4u: off follows vin from about 0.85 V in a 1 us ramp")
        + mos("pmos", "Moff_pb", 900, P, "off", "pd_b", "vin", "vin", "2u", "0.4u", 1, "2u/0.4u: as Moff_pa")
        + mos("nmos", "Moff_na", 450, N1, "off", "en", "off_mid", "vss", "0.6u", "0.45u", 1, NAND2_N)
        + mos("nmos", "Moff_nb", 450, N2, "off_mid", "pd_b", "vss", "vss", "0.6u", "0.45u", 1, NAND2_N))
out += (text(1290, P - 150, "off_b = not off", 0.3)
        + mos("pmos", "Moff_b_p", 1350, P, "off_b", "off", "vin", "vin", "0.6u", "0.4u", 1, INV_P)
        + mos("nmos", "Moff_b_n", 1350, N1, "off_b", "off", "vss", "vss", "1u", "0.45u", 1,
              "1u/0.45u: holds off_b low against the v2 switch gate in a ramp"))
out += nand2(1800, 0, "pass_b", "off_b", "pass_on", "pass_b")
out += inverter(2700, 0, "pass", "pass_b", "pass")

# BAND B
B = 1400
out += nand2(0, B, "v1_low", "off_b", "pass_b", "v1_low")
out += inverter(900, B, "pass_on_b", "pass_on", "pass_on_b")
out += (text(1290, B + P - 150, "tsel_b = nand(off_b, atest_on, pass_on_b)", 0.3)
        + mos("pmos", "Mtsel_b_pa", 1350, B + P, "tsel_b", "off_b", "vin", "vin", "0.6u", "0.4u", 1, NAND_P)
        + mos("pmos", "Mtsel_b_pb", 1800, B + P, "tsel_b", "atest_on", "vin", "vin", "0.6u", "0.4u", 1, NAND_P)
        + mos("pmos", "Mtsel_b_pc", 2250, B + P, "tsel_b", "pass_on_b", "vin", "vin", "0.6u", "0.4u", 1, NAND_P)
        + mos("nmos", "Mtsel_b_na", 1350, B + N1, "tsel_b", "off_b", "tsel_b_mid_a", "vss", "0.9u", "0.45u", 1, NAND3_N)
        + mos("nmos", "Mtsel_b_nb", 1350, B + N2, "tsel_b_mid_a", "atest_on", "tsel_b_mid_b", "vss", "0.9u", "0.45u", 1, NAND3_N)
        + mos("nmos", "Mtsel_b_nc", 1350, B + N3, "tsel_b_mid_b", "pass_on_b", "vss", "vss", "0.9u", "0.45u", 1, NAND3_N))
out += inverter(2700, B, "tsel", "tsel_b", "tsel")
open(os.path.join(here, "..", "kholdo_mode_logic.sch"), "w").write(out)
