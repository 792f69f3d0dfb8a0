# ============================================================================
#  npn13g2.py    npn13G2 cells from the kit's SG13_dev PCell
# ============================================================================
#
# klayout -zz -rd nx=1 -rd out=build/devices/npn13G2_nx1.gds -r klayout/npn13g2.py
# KLAYOUT_PATH must point at the kit's libs.tech/klayout.

import sys

import pya

EMITTER_LENGTH = "0.9u"
EMITTER_WIDTH = "0.07u"

# pin layers and their text layers
PINS = {"metal1": (8, 2), "metal2": (10, 2)}


def fail(message):
    print(f"npn13g2.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        count = int(nx)
    except (NameError, ValueError):
        fail("nx is missing or no whole number")
    try:
        path = out
    except NameError:
        fail("out is missing")

    library = pya.Library.library_by_name("SG13_dev")
    if library is None:
        fail("the kit's SG13_dev library did not load; check KLAYOUT_PATH")

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    device = layout.create_cell("npn13G2", "SG13_dev",
                                {"Nx": count, "le": EMITTER_LENGTH, "we": EMITTER_WIDTH})
    if device is None:
        fail("the PCell npn13G2 could not be made")

    top = layout.create_cell(f"npn13G2_nx{count}")
    top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
    top.flatten(True)
    if top.bbox().empty():
        fail("the PCell drew nothing")

    # pin shapes, printed for the flow's comparison with its own table
    for name, (layer, datatype) in PINS.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            fail(f"no {name} pin layer in the PCell")
        for box in sorted(shape.bbox() for shape in top.shapes(index).each()):
            print(f"PIN {name} {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                  f"{box.right / 1000:.3f} {box.top / 1000:.3f}")

    options = pya.SaveLayoutOptions()
    options.select_cell(top.cell_index())
    layout.write(path, options)


main()
