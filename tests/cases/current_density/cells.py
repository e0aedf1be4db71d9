import json
import sys

import klayout.db as db

from sg13prims.kit import DBU, LAYERS, PIN_DATATYPE, TEXT_DATATYPE

# ONE FINGER, origin at the lower left of its Activ
ACTIV = (0.0, 0.0, 2.2, 2.0)
GATE = (1.035, 1.165)  # L = 0.13 um
CONTACT_ROWS = (0.2, 0.56, 0.92, 1.28, 1.64)  # bottom of each 0.16 um contact
VIA_ROWS = (0.3, 0.71, 1.12, 1.53)  # bottom of each 0.19 um via
COLUMNS = {"source": 0.52, "drain": 1.68}  # contact and via column centres
PAD = 0.32  # half width of the Metal1 and Metal2 pads over a column
TOP = 6.0  # top edge of the line cells
BOTTOM = -2.0  # bottom edge, where the gate pin is
LEFT = -2.0  # left edge, where the source pin is
CASES = ["line_018", "line_030", "line_050", "metal1_016", "vias_2", "vias_3", "two_lines", "shared", "no_pin", "inner", "parallel",
         "pin_on_source", "pin_apart"]


def box(x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(DBU)


def draw(cell, name, x1, y1, x2, y2, datatype=None):
    number, drawn = LAYERS[name]
    cell.shapes(cell.layout().layer(number, drawn if datatype is None else datatype)).insert(box(x1, y1, x2, y2))


def pin(cell, name, text, x1, y1, x2, y2):
    draw(cell, name, x1, y1, x2, y2, PIN_DATATYPE)
    index = cell.layout().layer(LAYERS[name][0], PIN_DATATYPE)
    cell.shapes(index).insert(db.DText(text, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


class Finger:
    """A single NMOS finger with a contact column on each side. A mirrored finger has its drain on the left."""

    def __init__(self, cell, x, y, mirrored=False, thick=False):
        self.cell, self.x, self.y, self.mirrored, self.thick = cell, x, y, mirrored, thick
        self.rect("Activ", *ACTIV)
        self.rect("GatPoly", GATE[0], -0.45, GATE[1], 2.2)
        self.rect("GatPoly", 0.95, -0.8, 1.25, -0.45)
        self.rect("Cont", 1.02, -0.705, 1.18, -0.545)
        self.rect("Metal1", 0.95, -0.8, 1.25, -0.45)
        if thick:
            self.rect("ThickGateOx", -0.3, -0.3, 2.5, 2.3)
        for role in COLUMNS:
            column = self.column(role)
            for bottom in CONTACT_ROWS:
                draw(cell, "Cont", column - 0.08, y + bottom, column + 0.08, y + bottom + 0.16)
            draw(cell, "Metal1", column - PAD, y + 0.1, column + PAD, y + 1.9)

    def at(self, x):
        return self.x + (ACTIV[2] - x if self.mirrored else x)

    def rect(self, name, x1, y1, x2, y2):
        left, right = sorted((self.at(x1), self.at(x2)))
        draw(self.cell, name, left, self.y + y1, right, self.y + y2)

    def column(self, role):
        return self.at(COLUMNS[role])

    def riser(self, role, width, top, vias=len(VIA_ROWS)):
        """Via1 column over one side and a Metal2 line of the given width up to top."""
        column = self.column(role)
        for bottom in VIA_ROWS[:vias]:
            draw(self.cell, "Via1", column - 0.095, self.y + bottom, column + 0.095, self.y + bottom + 0.19)
        draw(self.cell, "Metal2", column - PAD, self.y + 0.1, column + PAD, self.y + 1.9)
        draw(self.cell, "Metal2", column - width / 2, self.y + 1.9, column + width / 2, top)

    def strap(self, role, edge):
        """Metal1 from one side's pad out to the vertical line x = edge."""
        column = self.column(role)
        left, right = sorted((column, edge))
        draw(self.cell, "Metal1", left, self.y + 0.1, right, self.y + 1.9)

    def gate_line(self, bottom):
        draw(self.cell, "Metal1", self.at(0.95), bottom, self.at(1.25), self.y - 0.45)

    def record(self):
        """Positions as Magic reports them: the lower left corner of the gate and points on each side's line."""
        gate_left = min(self.at(GATE[0]), self.at(GATE[1]))
        return {"model": "sg13_hv_nmos" if self.thick else "sg13_lv_nmos",
                "gate": [round(gate_left, 3), self.y],
                "drain": [round(self.column("drain"), 3), self.y + 1.0],
                "source": [round(self.column("source"), 3), self.y + 1.0]}


def single(cell, width=0.3, vias=len(VIA_ROWS), drain_pin=True, source_width=None):
    """One finger with its source pin on the left edge, its gate pin on the bottom edge and its drain line up
    to the top edge. With source_width the source leaves its pad on a Metal1 line of that width."""
    finger = Finger(cell, 0.0, 0.0)
    if source_width is None:
        finger.strap("source", LEFT)
        pin(cell, "Metal1", "S", LEFT, 0.1, LEFT + 0.3, 1.9)
    else:
        low, high = 1.0 - source_width / 2, 1.0 + source_width / 2
        draw(cell, "Metal1", LEFT, low, finger.column("source") - PAD, high)
        pin(cell, "Metal1", "S", LEFT, low, LEFT + 0.3, high)
    finger.gate_line(BOTTOM)
    pin(cell, "Metal1", "G", 0.95, BOTTOM, 1.25, BOTTOM + 0.3)
    finger.riser("drain", width, TOP, vias)
    column = finger.column("drain")
    if drain_pin:
        pin(cell, "Metal2", "D", column - width / 2, TOP - 0.3, column + width / 2, TOP)
    return [finger]


def mirrored_pair(cell, drain_width, drain_top):
    """Two fingers with their drains facing, sources to pins at both side edges and one gate pin below, and
    their drain lines up to drain_top."""
    left = Finger(cell, 0.0, 0.0)
    right = Finger(cell, 4.0, 0.0, mirrored=True)
    left.strap("source", LEFT)
    right.strap("source", 8.2)
    pin(cell, "Metal1", "S", LEFT, 0.1, LEFT + 0.3, 1.9)
    pin(cell, "Metal1", "S", 7.9, 0.1, 8.2, 1.9)
    for finger in (left, right):
        finger.gate_line(BOTTOM + 0.4)
        finger.riser("drain", drain_width, drain_top)
    draw(cell, "Metal1", 0.95, BOTTOM, 5.25, BOTTOM + 0.4)
    pin(cell, "Metal1", "G", 0.95, BOTTOM, 5.25, BOTTOM + 0.3)
    return left, right


def two_lines(cell):
    """Two fingers whose 0.3 um drain lines meet in a Metal2 bar along the top edge."""
    left, right = mirrored_pair(cell, 0.3, TOP - 1.0)
    draw(cell, "Metal2", 1.0, TOP - 1.0, 5.2, TOP)
    pin(cell, "Metal2", "D", 1.0, TOP - 0.3, 5.2, TOP)
    return [left, right]


def shared(cell):
    """Two mirrored fingers whose 0.6 um drain lines meet in a Metal2 bar. A single 1.5 um Metal3 line takes
    their sum up to the pin, on a column of 6 Via2 at the middle of the bar."""
    left, right = mirrored_pair(cell, 0.6, 5.0)
    draw(cell, "Metal2", 1.38, 5.0, 4.82, 7.5)

    # The vias stand in one column on the axis of symmetry. Spread across the bar, they would let the Metal3
    # carry part of the current from one finger to the other.
    middle = (left.column("drain") + right.column("drain")) / 2
    for row in range(6):
        y = 5.25 + 0.41 * row
        draw(cell, "Via2", middle - 0.095, y - 0.095, middle + 0.095, y + 0.095)
    draw(cell, "Metal3", middle - 0.75, 5.0, middle + 0.75, 10.0)
    pin(cell, "Metal3", "D", middle - 0.75, 9.7, middle + 0.75, 10.0)
    return [left, right]


def inner(cell):
    """Two fingers in series. The drain of the left one and the source of the right one share a Metal2 net
    without a pin."""
    left = Finger(cell, 0.0, 0.0)
    right = Finger(cell, 4.0, 0.0)
    left.strap("source", LEFT)
    pin(cell, "Metal1", "S", LEFT, 0.1, LEFT + 0.3, 1.9)
    left.riser("drain", 0.5, 4.0)
    right.riser("source", 0.5, 4.0)
    draw(cell, "Metal2", left.column("drain") - 0.25, 3.5, right.column("source") + 0.25, 4.0)
    right.riser("drain", 0.5, TOP)
    column = right.column("drain")
    pin(cell, "Metal2", "D", column - 0.25, TOP - 0.3, column + 0.25, TOP)
    for finger in (left, right):
        finger.gate_line(BOTTOM + 0.4)
    draw(cell, "Metal1", 0.95, BOTTOM, 5.25, BOTTOM + 0.4)
    pin(cell, "Metal1", "G", 0.95, BOTTOM, 5.25, BOTTOM + 0.3)
    return [left, right]


def parallel(cell):
    """The drain runs through a Metal1 line of 0.21 um beside a Metal2 line of 0.30 um over 40 um, joined at
    each end by a pad of 16 vias."""
    finger = Finger(cell, 0.0, 0.0)
    finger.strap("source", LEFT)
    pin(cell, "Metal1", "S", LEFT, 0.1, LEFT + 0.3, 1.9)
    finger.gate_line(BOTTOM)
    pin(cell, "Metal1", "G", 0.95, BOTTOM, 1.25, BOTTOM + 0.3)
    finger.strap("drain", 4.0)
    end = 46.0
    for left in (4.0, end):
        draw(cell, "Metal1", left, 0.1, left + 2.0, 1.9)
        draw(cell, "Metal2", left, 0.1, left + 2.0, 1.9)
        for column in range(4):
            for row in range(4):
                x, y = left + 0.25 + 0.41 * column, 0.25 + 0.41 * row
                draw(cell, "Via1", x, y, x + 0.19, y + 0.19)
    draw(cell, "Metal1", 6.0, 0.895, end, 1.105)
    draw(cell, "Metal2", 6.0, 0.85, end, 1.15)
    draw(cell, "Metal2", end + 2.0, 0.1, end + 3.0, 1.9)
    pin(cell, "Metal2", "D", end + 2.7, 0.1, end + 3.0, 1.9)
    return [finger]


def build(case):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(case)
    if case == "line_018":
        fingers = single(cell, 0.18)
    elif case == "line_030":
        fingers = single(cell, 0.3)
    elif case == "line_050":
        fingers = single(cell, 0.5)
    elif case == "metal1_016":
        fingers = single(cell, 0.5, source_width=0.16)
    elif case in ("vias_2", "vias_3"):
        fingers = single(cell, 0.5, vias=int(case[-1]))
    elif case == "no_pin":
        fingers = single(cell, 0.5, drain_pin=False)
    elif case == "two_lines":
        fingers = two_lines(cell)
    elif case == "shared":
        fingers = shared(cell)
    elif case == "inner":
        fingers = inner(cell)
    elif case == "parallel":
        fingers = parallel(cell)
    elif case == "pin_apart":
        # the drain line is labelled D but ends 0.5 um below the Metal2 island that holds the D pin
        fingers = single(cell, 0.5, drain_pin=False)
        shapes = cell.shapes(layout.layer(*LAYERS["Metal2"]))
        line = [shape for shape in shapes.each() if shape.box.top == round(TOP / DBU)][0]
        shapes.replace(line, box(1.43, 1.9, 1.93, TOP - 1.0))
        label = db.DText("D", db.DTrans(db.DVector(1.68, 3.0)))
        cell.shapes(layout.layer(LAYERS["Metal2"][0], TEXT_DATATYPE)).insert(label)
        draw(cell, "Metal2", 1.43, TOP - 0.5, 1.93, TOP)
        pin(cell, "Metal2", "D", 1.43, TOP - 0.3, 1.93, TOP)
    elif case == "pin_on_source":
        # a D pin drawn over the source strap
        fingers = single(cell, 0.5)
        pin(cell, "Metal1", "D", -1.0, 0.1, -0.7, 1.9)
    else:
        raise ValueError(f"no case {case}")
    return layout, cell, [finger.record() for finger in fingers]


def write(case, path):
    """Write the case's layout and return the positions of its fingers, left to right."""
    layout, cell, records = build(case)
    layout.write(str(path))
    return records


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: cells.py {{{','.join(CASES)}}} OUT.gds")
    print(json.dumps(write(sys.argv[1], sys.argv[2]), indent=1))
