# ============================================================================
#  extblock.py    add EXTBlock to Magic's rppd cells in a GDS
# ============================================================================
#
# klayout -zz -rd gds=build/gds/CELL.gds -r klayout/extblock.py
#
# Magic writes rppd without EXTBlock (111/0), and the kit's DRC and LVS then
# take the body for plain poly.  The block is drawn as the kit's PCell draws
# it: over the resistor's pSD and SalBlock.

import sys

import pya

POLYRES = (128, 0)
PSD = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def fail(message):
    print(f"extblock.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        path = gds
    except NameError:
        fail("gds is missing")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} could not be read: {error}")

    layers = {key: layout.layer(*key) for key in (POLYRES, PSD, SALBLOCK, EXTBLOCK)}
    fixed = 0
    for cell in layout.each_cell():
        bodies = pya.Region(cell.shapes(layers[POLYRES]))
        if bodies.is_empty() or not pya.Region(cell.shapes(layers[EXTBLOCK])).is_empty():
            continue
        around = (pya.Region(cell.shapes(layers[PSD])) + pya.Region(cell.shapes(layers[SALBLOCK]))).merged()
        for body in bodies.each():
            touching = around.interacting(pya.Region(body))
            if touching.is_empty():
                fail(f"the rppd body in {cell.name} has no pSD or SalBlock around it")
            cell.shapes(layers[EXTBLOCK]).insert(touching.bbox())
            fixed += 1
    layout.write(path)
    print(f"EXTBLOCK {fixed}")


main()
