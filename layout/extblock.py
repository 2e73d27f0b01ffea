# ----------------------------------------------------------------------------
# extblock.py    Adds EXTBlock over every rppd body in a GDS
# ----------------------------------------------------------------------------
# Magic writes rppd without EXTBlock (111/0), and the kit's rule deck and
# Magic's own GDS reader recognise the resistor only under it. The block is
# drawn over the whole poly of each resistor, heads included, grown by the
# 0.18 um enclosure that the kit asks for (Rppd.d).
#
# Usage: $PYTHON_EXE layout/extblock.py IN.gds [OUT.gds]

import sys

import klayout.db as db

POLY = (5, 0)
POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
ENCLOSURE_UM = 0.18


def add_extblock(layout):
    poly = layout.layer(*POLY)
    polyres = layout.layer(*POLYRES)
    psd = layout.layer(*PSD)
    salblock = layout.layer(*SALBLOCK)
    extblock = layout.layer(*EXTBLOCK)
    grow = int(round(ENCLOSURE_UM / layout.dbu))
    count = 0
    for cell in layout.each_cell():
        body = db.Region(cell.shapes(polyres))
        if body.is_empty():
            continue

        # rppd only, not rhigh or rsil: p+ implant and salicide block over the body
        body = body & db.Region(cell.shapes(psd)) & db.Region(cell.shapes(salblock))
        if body.is_empty():
            continue

        # Heads are GatPoly in Magic's output, so take the poly touching the body
        heads = db.Region(cell.shapes(poly)).interacting(body)
        block = (body + heads).merged().sized(grow)
        block -= db.Region(cell.shapes(extblock))
        cell.shapes(extblock).insert(block)
        count += 1
    return count


def main(argv):
    if len(argv) not in (2, 3):
        sys.exit("usage: extblock.py IN.gds [OUT.gds]")
    source = argv[1]
    target = argv[2] if len(argv) == 3 else source

    layout = db.Layout()
    layout.read(source)
    count = add_extblock(layout)
    layout.write(target)
    print(f"extblock: rppd in {count} cells of {source}")


if __name__ == "__main__":
    main(sys.argv)
