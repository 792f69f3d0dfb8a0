# ============================================================================
#  gds.py    write or list small GDS files for the tests
# ============================================================================
#
# klayout -zz -rd shapes=SHAPES -rd out=FOLDER -r tests/cases/gds.py
# klayout -zz -rd show=FILE.gds -r tests/cases/gds.py
#
# SHAPES holds one item a line, in um, and # comments.  Each "gds" line
# starts a new file, FOLDER/NAME.gds.
#   gds NAME
#   cell NAME
#   box LAYER DATATYPE X0 Y0 X1 Y1
#   ref CHILD X Y

import sys

import pya


def fail(message):
    print(f"gds.py: {message}", file=sys.stderr)
    sys.exit(1)


def nm(word):
    return round(float(word) * 1000)


def write_gds(shapes_path, folder):
    layout = None
    for number, line in enumerate(open(shapes_path).read().splitlines(), 1):
        words = line.split()
        where = f"{shapes_path}:{number}"
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "gds" and len(words) == 2:
            if layout is not None:
                layout.write(path)
            layout = pya.Layout()
            layout.dbu = 0.001
            path = f"{folder}/{words[1]}.gds"
            cells = {}
            current = None
        elif layout is None:
            fail(f"{where}: a 'gds' line must come first")
        elif words[0] == "cell" and len(words) == 2:
            if words[1] not in cells:
                cells[words[1]] = layout.create_cell(words[1])
            current = cells[words[1]]
        elif words[0] == "box" and len(words) == 7 and current is not None:
            layer = layout.layer(int(words[1]), int(words[2]))
            current.shapes(layer).insert(pya.Box(*(nm(word) for word in words[3:])))
        elif words[0] == "ref" and len(words) == 4 and current is not None:
            if words[1] not in cells:
                fail(f"{where}: cell {words[1]} is not defined yet")
            offset = pya.Trans(nm(words[2]), nm(words[3]))
            current.insert(pya.CellInstArray(cells[words[1]].cell_index(), offset))
        else:
            fail(f"{where}: bad line '{line}'")
    if layout is None:
        fail(f"{shapes_path} names no gds file")
    layout.write(path)


# One "BOX cell layer datatype x0 y0 x1 y1" line for each shape, unflattened.
def show_gds(path):
    layout = pya.Layout()
    layout.read(path)
    found = []
    for cell in layout.each_cell():
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            for shape in cell.shapes(index).each():
                box = shape.bbox()
                found.append(f"BOX {cell.name} {info.layer} {info.datatype} "
                             f"{box.left / 1000:.3f} {box.bottom / 1000:.3f} "
                             f"{box.right / 1000:.3f} {box.top / 1000:.3f}")
    for line in sorted(found):
        print(line)


if "show" in globals():
    show_gds(show)
elif "shapes" in globals() and "out" in globals():
    write_gds(shapes, out)
else:
    fail("give shapes and out, or show")
