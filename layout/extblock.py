"""Add EXTBlock (111/0) over every poly resistor body (128/0) that Magic wrote without it."""
import sys
import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    region = db.Region(cell.shapes(body))
    if not region.is_empty():
        cell.shapes(block).insert(region)
layout.write(sys.argv[2])
