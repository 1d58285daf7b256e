import sys
import klayout.db as db

# Magic writes rppd bodies without EXTBlock (111/0), and in a hierarchy it
# also leaves out their pSD (14/0), which it writes for the same cell as a
# top cell. Every cell that holds a poly resistor marker (128/0) gets both
# as one box over its poly and contact heads, 0.18 um wider on every side
# like the kit's PCell.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    marker = layout.find_layer(128, 0)
    poly = layout.find_layer(5, 0)
    if marker is None or poly is None:
        continue
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty():
            continue
        outline = cell.bbox_per_layer(poly).enlarged(180, 180)
        for layer in [(111, 0), (14, 0)]:
            shapes = cell.shapes(layout.layer(*layer))
            if shapes.is_empty():
                shapes.insert(outline)
    layout.write(path)
