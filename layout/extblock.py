"""Add the EXTBlock layer that Magic leaves out of its rppd cells.

Magic writes every rppd without EXTBlock (111/0), which the kit's DRC and LVS
decks need to tell the resistor from a gate. The kit's own rppd cell draws
EXTBlock over exactly the resistor's pSD, so we copy each rppd cell's pSD
(14/0) to 111/0. Generated from Magic's GDS by make layout.
"""

import sys

import klayout.db as db

PSD = (14, 0)
EXTBLOCK = (111, 0)


def add_extblock(layout):
    psd = layout.find_layer(*PSD)
    extblock = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        if not cell.name.startswith("rppd_"):
            continue
        if psd is None or cell.shapes(psd).is_empty():
            raise ValueError(f"{cell.name} has no pSD to copy")
        if not cell.shapes(extblock).is_empty():
            raise ValueError(f"{cell.name} already has EXTBlock")
        region = db.Region(cell.shapes(psd)).merged()
        cell.shapes(extblock).insert(region)
        count += 1
    return count


def main(source, target):
    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    layout.write(target)
    print(f"extblock: {count} rppd cells in {target}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: extblock.py MAGIC.gds OUT.gds")
    try:
        main(sys.argv[1], sys.argv[2])
    except (ValueError, RuntimeError) as error:
        sys.exit(f"extblock: {error}")
