import math
import os
import re
import sys

import klayout.db as db

KIT = "ihp-sg13g2"
LAT_RANGE = 20.0  # LU.b, um

# name, layer, width above, run above, space (um)
SPACE_RULES = [
    ("M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
]

FEOL_LAYERS = ["Activ", "pSD", "nSD.block", "NWell", "PWell.block"]


class RuleError(Exception):
    pass


# KIT LAYER TABLE
def kit_layers(names):
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise RuleError("PDK_ROOT is not set")
    path = os.path.join(root, KIT, "libs.tech", "klayout", "tech", "sg13g2.lyp")
    try:
        with open(path, encoding="utf-8") as handle:
            text = handle.read()
    except OSError as error:
        raise RuleError(f"cannot read the kit's layer table: {error.strerror}")

    table = {}
    for name, layer, datatype in re.findall(
            r"<name>([^<]+)</name>\s*<source>(\d+)/(\d+)</source>", text):
        table[name] = (int(layer), int(datatype))

    numbers = {}
    for name in names:
        key = name if "." in name else name + ".drawing"
        if key not in table:
            raise RuleError(f"the kit's layer table has no {key}")
        numbers[name] = table[key]
    return numbers


# LAYOUT
def load_top(path, top_name):
    if not path:
        raise RuleError("no GDS given")
    if not os.path.isfile(path):
        raise RuleError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise RuleError(f"cannot read {path}: {str(error).splitlines()[0]}")

    if top_name:
        cell = layout.cell(top_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {top_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells, name one after the GDS")
        cell = tops[0]
    return layout, cell


def flat_region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def um(layout, value):
    return round(value / layout.dbu)


def counted(number, noun):
    return f"{number} {noun}" + ("" if number == 1 else "s")


def point_text(layout, point):
    return f"({point.x * layout.dbu:.3f}, {point.y * layout.dbu:.3f})"


# LU.b
# The reach of the ties is their Minkowski sum with a disc. The disc is a
# polygon inscribed in the circle with a sagitta under half a database unit,
# so the reach is exact to the grid.
def disc(radius):
    steps = max(16, math.ceil(math.pi / math.acos(1.0 - 0.5 / radius)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / steps)),
                       round(radius * math.sin(2 * math.pi * k / steps)))
              for k in range(steps)]
    return db.Polygon(points)


def reach(pieces, radius):
    return pieces.minkowski_sum(disc(radius)) + pieces


def latch_up(layout, regions):
    substrate = regions["NWell"] + regions["PWell.block"]
    n_plus = (regions["Activ"] - regions["pSD"] - regions["nSD.block"]) - substrate
    ties = (regions["Activ"] & regions["pSD"]) - substrate
    n_plus.merge()
    ties.merge()
    limit = um(layout, LAT_RANGE)

    if n_plus.is_empty():
        return 0, None
    if ties.is_empty():
        first = next(iter(n_plus.each()))
        return n_plus.count(), f"no substrate tie, N+ Activ at {point_text(layout, first.bbox().center())}"

    # Convex pieces keep the Minkowski sum exact for rings and other holed ties.
    pieces = ties.decompose_convex_to_region()
    outside = n_plus - reach(pieces, limit)
    if outside.is_empty():
        return 0, None
    count = n_plus.interacting(outside).count()

    # Bisect on the reach for the farthest point of N+ Activ
    near, far = limit, 2 * limit
    while not (outside - reach(pieces, far)).is_empty():
        near, far = far, 2 * far
    while far - near > 1:
        middle = (near + far) // 2
        if (outside - reach(pieces, middle)).is_empty():
            far = middle
        else:
            near = middle
    remnant = outside - reach(pieces, near)
    where = next(iter(remnant.each())).bbox().center()
    excess = (far - limit) * layout.dbu
    return count, f"worst {excess:.3f} um beyond {LAT_RANGE:g} um at {point_text(layout, where)}"


# WIDE-LINE SPACE
# Wide parts are what survives shrinking by half the width limit and growing
# back. The space is taken on the whole metal, so that narrow lines in between
# shield, and a gap counts when the wide part of one of its edges faces the
# other edge over more than the run.
def line_of(edge):
    dx, dy = edge.dx(), edge.dy()
    step = math.gcd(dx, dy)
    dx, dy = dx // step, dy // step
    if dx < 0 or (dx == 0 and dy < 0):
        dx, dy = -dx, -dy
    return dx, dy, dy * edge.p1.x - dx * edge.p1.y


def span(edge, line):
    return sorted(point.x * line[0] + point.y * line[1] for point in (edge.p1, edge.p2))


# Wide boundary as joined intervals along each line it lies on
def line_index(edges):
    spans = {}
    for edge in edges.each():
        if edge.is_degenerate():
            continue
        line = line_of(edge)
        spans.setdefault(line, []).append(span(edge, line))
    index = {}
    for line, intervals in spans.items():
        joined = []
        for low, high in sorted(intervals):
            if joined and low <= joined[-1][1]:
                joined[-1][1] = max(joined[-1][1], high)
            else:
                joined.append([low, high])
        index[line] = joined
    return index


def wide_run(edge, other, index):
    if edge.is_degenerate():
        return 0.0
    line = line_of(edge)
    low, high = span(edge, line)
    other_low, other_high = span(other, line)
    longest = 0
    for start, end in index.get(line, ()):
        longest = max(longest, min(high, end, other_high) - max(low, start, other_low))
    return longest / math.hypot(line[0], line[1])


def wide_space(layout, metal, width, run, space):
    if um(layout, width) % 2:
        raise RuleError(f"a width limit of {width} um is an odd number of database units")
    if metal.is_empty():
        return 0, None
    half = um(layout, width) // 2
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return 0, None
    index = line_index(wide.edges())

    gap = um(layout, space)
    violations = []
    for pair in metal.space_check(gap, metrics=db.Metrics.Projection).each():
        longest = max(wide_run(pair.first, pair.second, index),
                      wide_run(pair.second, pair.first, index))
        if longest > um(layout, run):
            violations.append(pair)
    if not violations:
        return 0, None

    markers = db.Region([pair.polygon(1) for pair in violations])
    markers.merge()
    worst = max(violations, key=lambda pair: gap - pair.distance())
    shortfall = (gap - worst.distance()) * layout.dbu
    return markers.count(), f"worst {shortfall:.3f} um short at {point_text(layout, worst.bbox().center())}"


# REPORT
def run_checks(layout, cell, regions):
    checks = [("LU.b", f"N+ Activ outside NWell within {LAT_RANGE:g} um of a substrate tie",
               lambda: latch_up(layout, regions))]
    for name, layer, width, run, space in SPACE_RULES:
        checks.append((name, f"{layer} space {space:g} um beside lines wider than {width:g} um over runs above {run:g} um",
                       lambda layer=layer, width=width, run=run, space=space:
                       wide_space(layout, regions[layer], width, run, space)))

    total = 0
    failed = 0
    broken = 0
    for name, description, check in checks:
        try:
            count, worst = check()
        except RuleError as error:
            print(f"{name:7s}{description}: not evaluated, {error}")
            broken += 1
            continue
        except Exception as error:
            print(f"{name:7s}{description}: not evaluated, {type(error).__name__}: {error}")
            broken += 1
            continue
        if count:
            print(f"{name:7s}{description}: {counted(count, 'violation')}, {worst}")
            total += count
            failed += 1
        else:
            print(f"{name:7s}{description}: 0 violations")

    if broken:
        print(f"rules on {cell.name}: ERROR, {broken} of {len(checks)} rules not evaluated")
        return 2
    if failed:
        print(f"rules on {cell.name}: FAIL, {counted(total, 'violation')} in {failed} of {len(checks)} rules")
        return 1
    print(f"rules on {cell.name}: PASS, {len(checks)} rules")
    return 0


def main(arguments):
    if len(arguments) not in (1, 2):
        print("usage: layout_rules.py GDS [TOP]")
        return 2
    gds_path = arguments[0]
    top_name = arguments[1] if len(arguments) == 2 else ""

    try:
        numbers = kit_layers(FEOL_LAYERS + sorted({rule[1] for rule in SPACE_RULES}))
        layout, cell = load_top(gds_path, top_name)
        regions = {name: flat_region(layout, cell, number) for name, number in numbers.items()}
        if all(region.is_empty() for region in regions.values()):
            raise RuleError(f"{cell.name} has no shape on any layer that the rules read")
        return run_checks(layout, cell, regions)
    except RuleError as error:
        print(f"rules: ERROR, {error}")
    except Exception as error:
        print(f"rules: ERROR, {type(error).__name__}: {error}")
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
