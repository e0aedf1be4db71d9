import sys

import klayout.db as db

from sg13prims.kit import DBU, LAYERS, PIN_DATATYPE, TEXT_DATATYPE

UNIT = 10.0  # unit pitch in um
PATTERN = "ABAB"  # side A drives OUTP and GP, side B drives OUTN and GN
GATE_ROWS = {"P": (8.0, 9.0), "N": (6.0, 7.0)}  # Metal2
OUT_ROWS = {"P": (17.0, 20.0), "N": (12.0, 15.0)}  # TopMetal2
CASES = ["clean", "moved", "narrowed", "swapped", "via_removed", "unequal_rows", "short_row", "unlabelled",
         "label_off_shape", "unknown_layer", "asymmetric", "empty", "no_cells", "two_tops"]


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(DBU)


def draw(cell, name, x1, y1, x2, y2, datatype=None):
    number, drawn = LAYERS[name]
    cell.shapes(cell.layout().layer(number, drawn if datatype is None else datatype)).insert(box(x1, y1, x2, y2))


def label(cell, name, text, x, y, datatype):
    index = cell.layout().layer(LAYERS[name][0], datatype)
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def unit_devices(layout):
    cell = layout.create_cell("unit")
    draw(cell, "Activ", 1.0, 0.0, 7.0, 4.0)
    draw(cell, "GatPoly", 3.0, -0.5, 3.5, 4.5)
    draw(cell, "Metal1", 1.0, 1.0, 6.0, 1.5)
    return cell


def unit_wiring(cell, left, mirrored, side, skip=()):
    """Stubs and cuts of one unit. A B unit is drawn mirrored inside its own pitch."""
    def place(name, x1, y1, x2, y2):
        if mirrored:
            x1, x2 = UNIT - x2, UNIT - x1
        draw(cell, name, left + x1, y1, left + x2, y2)

    gate_bottom = GATE_ROWS[side][0]
    out_bottom = OUT_ROWS[side][0]
    place("Metal1", 2.0, 4.0, 2.5, 9.0)
    place("Via1", 2.155, gate_bottom + 0.405, 2.345, gate_bottom + 0.595)
    place("TopMetal1", 5.0, 3.0, 8.0, 20.0)
    if "TopVia2" not in skip:
        place("TopVia2", 6.05, out_bottom + 1.05, 6.95, out_bottom + 1.95)


def differential(layout, case):
    top = layout.create_cell(case)
    devices = unit_devices(layout)
    vias = {"swapped": "BAAB"}.get(case, PATTERN)
    width = UNIT * len(PATTERN)

    for index, letter in enumerate(PATTERN):
        left = index * UNIT
        mirrored = letter == "B"
        if mirrored:
            placement = db.DTrans(db.DTrans.M90, db.DVector(left + UNIT, 0))
        else:
            placement = db.DTrans(db.DVector(left, 0))
        top.insert(db.DCellInstArray(devices.cell_index(), placement))
        skip = ("TopVia2",) if case == "via_removed" and index == 2 else ()
        unit_wiring(top, left, mirrored, "P" if vias[index] == "A" else "N", skip)

    # rows, with labels on the text datatype for the gates and on the pin datatype for the outputs
    for side in "PN":
        draw(top, "Metal2", 0.0, GATE_ROWS[side][0], width, GATE_ROWS[side][1])
        low, high = OUT_ROWS[side]
        if case == "unequal_rows" and side == "N":
            high -= 0.1
        right = width - 0.5 if case == "short_row" and side == "N" else width
        draw(top, "TopMetal2", 0.0, low, right, high)
        if case != "unlabelled":
            y = 7.5 if case == "label_off_shape" and side == "N" else sum(GATE_ROWS[side]) / 2
            label(top, "Metal2", f"G{side}", width / 2, y, TEXT_DATATYPE)
            draw(top, "TopMetal2", 0.0, low, width, high, PIN_DATATYPE)
            label(top, "TopMetal2", f"OUT{side}", width / 2, (low + high) / 2, PIN_DATATYPE)

    # input pin stubs, mirror images of each other
    for side, x in (("P", 15.0), ("N", 24.0)):
        draw(top, "Metal3", x, -2.0, x + 1.0, 0.0)
        label(top, "Metal3", f"IN{side}", x + 0.5, -1.0, PIN_DATATYPE)
    draw(top, "Metal2", 0.0, -1.0, width, -0.5)
    label(top, "Metal2", "VSS", width / 2, -0.75, TEXT_DATATYPE)

    # faults
    if case in ("moved", "narrowed"):
        name, x1, y1, x2, y2 = {"moved": ("TopVia2", 13.05, 13.05, 13.95, 13.95),
                                "narrowed": ("Metal1", 37.5, 4.0, 38.0, 9.0)}[case]
        shapes = top.shapes(layout.layer(*LAYERS[name]))
        found = [shape for shape in shapes.each() if shape.box == box(x1, y1, x2, y2)]
        assert len(found) == 1, f"{case}: the shape to change is not drawn"
        # one database unit to the right, or one narrower at the right edge
        changed = box(x1, y1, x2, y2)
        if case == "moved":
            changed = changed.moved(1, 0)
        else:
            changed.right -= 1
        shapes.replace(found[0], changed)
    elif case == "unknown_layer":
        top.shapes(layout.layer(200, 0)).insert(box(1.0, 1.0, 2.0, 2.0))
    return top


# CASES

def build(case):
    layout = db.Layout()
    layout.dbu = DBU
    if case == "no_cells":
        return layout
    if case == "empty":
        layout.create_cell("empty")
    elif case == "two_tops":
        for name in ("first", "second"):
            draw(layout.create_cell(name), "Metal1", 0.0, 0.0, 1.0, 1.0)
    elif case == "asymmetric":
        cell = layout.create_cell("asymmetric")
        draw(cell, "Metal1", 0.0, 0.0, 10.0, 1.0)
        draw(cell, "Metal1", 0.0, 2.0, 4.0, 3.0)
    else:
        differential(layout, case)
    return layout


def write(case, path):
    build(case).write(str(path))


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: cells.py {{{','.join(CASES)}}} OUT.gds")
    write(sys.argv[1], sys.argv[2])
