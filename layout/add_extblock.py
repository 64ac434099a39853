import klayout.db as db

layout = db.Layout()
layout.read(input)
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)

# Magic writes rppd without its EXTBlock, so each cell that holds a resistor body gets it here:
# the resistor's poly grown by 0.18 um, with gaps under 0.31 um closed
grow = round(0.18 / layout.dbu)
close = round(0.155 / layout.dbu)
count = 0
for cell in layout.each_cell():
    resistors = db.Region(cell.shapes(body))
    if resistors.is_empty():
        continue
    heads = db.Region(cell.shapes(poly)).interacting(resistors)
    area = (heads + resistors).merged().sized(grow).sized(close).sized(-close)
    cell.shapes(block).insert(area)
    count += 1

if count == 0:
    raise RuntimeError("no rppd body (128/0) found in " + input)
layout.write(output)
print("EXTBlock added in %d cells" % count)
