# ============================================================================
#  obstruction.py    LEF obstructions of a built cell
# ============================================================================
#
# klayout -zz -rd gds=CELL.gds -rd cell=CELL -rd pins=PINFILE -r klayout/obstruction.py
#
# PINFILE has one "LAYER x0 y0 x1 y1" line per pin shape, in um.  Every
# drawn metal outside the pins, and every via cut, is printed as
# "OBS LAYER x0 y0 x1 y1".

import sys

import pya

LAYERS = {"Metal1":  (8, 0),   "Via1":      (19, 0),
          "Metal2":  (10, 0),  "Via2":      (29, 0),
          "Metal3":  (30, 0),  "Via3":      (49, 0),
          "Metal4":  (50, 0),  "Via4":      (66, 0),
          "Metal5":  (67, 0),  "TopVia1":   (125, 0),
          "TopMetal1": (126, 0)}

# Cuts near a rail are what a power grid's via stack must keep clear of.
CUTS = {"Via1", "Via2", "Via3", "Via4", "TopVia1"}


def fail(message):
    print(f"obstruction.py: {message}", file=sys.stderr)
    sys.exit(1)


def main():
    try:
        path, name, pin_path = gds, cell, pins
    except NameError:
        fail("gds, cell and pins must all be given")
    layout = pya.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        fail(f"{path} could not be read: {error}")
    top = layout.cell(name)
    if top is None:
        fail(f"{path} has no cell {name}")

    pin_shapes = {layer: pya.Region() for layer in LAYERS}
    try:
        lines = open(pin_path).read().splitlines()
    except OSError as error:
        fail(f"{pin_path} could not be read: {error}")
    for line in lines:
        words = line.split()
        if len(words) != 5 or words[0] not in LAYERS or words[0] in CUTS:
            fail(f"{pin_path}: bad line '{line}'")
        try:
            x0, y0, x1, y1 = (round(float(word) * 1000) for word in words[1:])
        except ValueError:
            fail(f"{pin_path}: bad line '{line}'")
        pin_shapes[words[0]].insert(pya.Box(x0, y0, x1, y1))

    for layer, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        drawn = pya.Region(top.begin_shapes_rec(index)) if index is not None else pya.Region()
        if layer in CUTS:
            pieces = drawn
        else:
            rest = (drawn - pin_shapes[layer]).merged()
            pieces = rest.decompose_trapezoids(pya.Polygon.TD_htrapezoids)
        for box in sorted(piece.bbox() for piece in pieces.each()):
            print(f"OBS {layer} {box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                  f"{box.right / 1000:.3f} {box.top / 1000:.3f}")


main()
