"""Isolated wells of the bootstrapped switches, checked on the GDS.

Neither Magic's extraction nor the LVS knows the kit's isolbox, so the drawn deep n-well is
compared here instead: one buried layer (nBuLay) per bootstrapped switch, each holding exactly
the NMOS devices whose body is the switch's bootstrapped source in the swboot schematic.
"""

import re
import sys

import klayout.db as db

NBULAY = (32, 0)
SWITCHES = 2


def isolated_nmos(schematic_text):
    """NMOS devices of swboot whose body is its bootstrapped source (bot)."""
    count = 0
    for line in schematic_text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0].upper().startswith("XM") and fields[5] == "sg13_lv_nmos":
            count += fields[4] == "bot"
    return count


def wells(gds_path):
    layout = db.Layout()
    layout.read(gds_path)
    top = layout.top_cell()
    shapes = top.begin_shapes_rec(layout.layer(*NBULAY))
    boxes = []
    while not shapes.at_end():
        boxes.append(shapes.shape().bbox().transformed(shapes.trans()))
        shapes.next()
    found = []
    for box in boxes:
        inside = sum(1 for inst in top.each_inst()
                     if re.match(r"sg13_lv_nmos", inst.cell.name) and inst.bbox().inside(box))
        found.append(inside)
    return found


def main():
    gds_path, schematic_path = sys.argv[1:3]
    expected = isolated_nmos(open(schematic_path).read())
    found = wells(gds_path)
    print(f"isolated wells: {found} NMOS inside, {expected} expected in each of {SWITCHES}")
    if expected == 0 or found != [expected] * SWITCHES:
        sys.exit("check_wells: the isolated wells do not hold the bootstrapped switches' NMOS devices")


if __name__ == "__main__":
    main()
