import sys
import klayout.db as db

# Magic writes rppd bodies without EXTBlock (111/0). Every cell that holds
# a poly resistor marker (128/0) gets one box over its pSD, as the kit's
# PCell draws it.
for path in sys.argv[1:]:
    layout = db.Layout()
    layout.read(path)
    marker = layout.find_layer(128, 0)
    psd = layout.find_layer(14, 0)
    if marker is None or psd is None:
        continue
    block = layout.layer(111, 0)
    for cell in layout.each_cell():
        if cell.shapes(marker).is_empty() or not cell.shapes(block).is_empty():
            continue
        cell.shapes(block).insert(cell.bbox_per_layer(psd))
    layout.write(path)
