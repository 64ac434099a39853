"""Types out xschem leaf schematics with labelled pin stubs; used by the sch_*.py scripts beside it."""
import sys

HEADER = "v {xschem version=3.4.6 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def label(x, y, net, right=True):
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l_{label.count} sig_type=std_logic lab={net}}}\n".replace(
        "sig_type=std_logic ", "")


label.count = 0


def lab(x, y, net, right=True):
    label.count += 1
    return f"C {{lab_pin.sym}} {x} {y} 0 {1 if right else 0} {{name=l{label.count} lab={net}}}\n"


def wire(x1, y1, x2, y2, net):
    return f"N {x1} {y1} {x2} {y2} {{lab={net}}}\n"


def text(x, y, words, size=0.2):
    return f"T {{{words}}} {x} {y} 0 0 {size} {size} {{}}\n"


def mos(kind, name, x, y, d, g, s, b, w, l, ng, reason):
    """kind nmos or pmos; d, g, s, b are nets."""
    out = f"C {{sg13g2_pr/sg13_hv_{kind}.sym}} {x} {y} 0 0 {{name={name}\nl={l}\nw={w}\nng={ng}\nm=1\nmodel=sg13_hv_{kind}\nspiceprefix=X\n}}\n"
    top, bottom = (d, s) if kind == "nmos" else (s, d)
    out += wire(x + 20, y - 30, x + 20, y - 60, top) + lab(x + 20, y - 60, top)
    out += wire(x + 20, y + 30, x + 20, y + 60, bottom) + lab(x + 20, y + 60, bottom)
    out += wire(x - 20, y, x - 60, y, g) + lab(x - 60, y, g, right=False)
    out += wire(x + 20, y, x + 100, y, b) + lab(x + 100, y, b)
    out += text(x - 60, y + 80, reason)
    return out


def cap(name, x, y, top, bottom, w, l, reason):
    out = f"C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name}\nmodel=cap_cmim\nw={w}\nl={l}\nm=1\nspiceprefix=X\n}}\n"
    out += wire(x, y - 30, x, y - 60, top) + lab(x, y - 60, top)
    out += wire(x, y + 30, x, y + 60, bottom) + lab(x, y + 60, bottom)
    out += text(x - 60, y + 80, reason)
    return out


def res(name, x, y, top, bottom, body, w, l, b, reason):
    out = (f"C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name}\nw={w}\nl={l}\nmodel=rppd\nbody={body}\n"
           f"spiceprefix=X\nb={b}\nm=1\n}}\n")
    out += wire(x, y - 30, x, y - 60, top) + lab(x, y - 60, top)
    out += wire(x, y + 30, x, y + 60, bottom) + lab(x, y + 60, bottom)
    out += text(x - 60, y + 80, reason)
    return out


def pins(x, y, ports):
    """ports: list of (kind, net) in port order; kind ipin, opin or iopin."""
    out = ""
    for index, (kind, net) in enumerate(ports):
        out += f"C {{{kind}.sym}} {x} {y + 40 * index} 0 0 {{name=p{index + 1} lab={net}}}\n"
    return out
