import math

from .kit import ARRAY_SPACE, CUT_CURRENT, CUT_RULES, CUTS, DENSITY_SOURCE, METAL_RULES, METALS, MIN_AREA, SLIT_WIDTH, snap
from .primitive import Primitive, rect
from .quantities import Param, ParamError, Relation


def _side(stack):
    return min(stack.um("width"), stack.um("height"))


class ViaStack(Primitive):
    """A filled cut array from one metal up to another over a rectangle."""

    bottom = Param(None, choices=METALS[:-1], default="Metal1", source="SG13G2 layer table")
    top = Param(None, choices=METALS[1:], default="Metal2", source="SG13G2 layer table")
    width = Param("um", min=0.2, max=2000, grid=0.005, source="Mn.a; TopMetal1 and TopMetal2 need more")
    height = Param("um", min=0.2, max=2000, grid=0.005, source="Mn.a; TopMetal1 and TopMetal2 need more")
    current = Param("mA", min=0, max=1000, source=DENSITY_SOURCE)  # RMS through the stack, always given
    relations = (
        Relation("top above bottom", lambda stack: METALS.index(stack.top) > METALS.index(stack.bottom),
                 "SG13G2 layer table"),
        Relation(f"the shorter of width and height at most {SLIT_WIDTH:g} um, since a wider plate needs slits",
                 lambda stack: _side(stack) <= SLIT_WIDTH + 1e-9, "SG13G2 Layout Rules, section 7.3 Metal Slits, Slt.c"),
        Relation("the shorter of width and height at least the minimum width of every metal of the stack",
                 lambda stack: all(_side(stack) >= METAL_RULES[metal]["width"] - 1e-9 for metal in
                                   METALS[METALS.index(stack.bottom):METALS.index(stack.top) + 1]),
                 "SG13G2 Layout Rules, M1.a, Mn.a, TM1.a and TM2.a"),
        Relation("width times height at least the least area of every metal of the stack",
                 lambda stack: all(stack.um("width") * stack.um("height") >= MIN_AREA.get(metal, 0) - 1e-9
                                   for metal in METALS[METALS.index(stack.bottom):METALS.index(stack.top) + 1]),
                 "SG13G2 Layout Rules, M1.d and Mn.d"),
    )

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        self.levels = METALS[METALS.index(self.bottom):METALS.index(self.top) + 1]
        for cut in self.cuts():
            if self.count(cut) == 0:
                self._raise(f"{self.um('width')} x {self.um('height')} um holds no {cut}")
            capacity = self.count(cut) * CUT_CURRENT[cut]
            if capacity < self.value("current", "mA") - 1e-9:
                self._raise(f"{self.count(cut)} x {cut} carry {capacity:.2f} mA, below "
                            f"{self.value('current', 'mA'):.2f} mA ({DENSITY_SOURCE})")

    def _raise(self, why):
        raise ParamError(f"{type(self).__name__} {self.name}: {why}")

    def cuts(self):
        return [CUTS[metal] for metal in self.levels[:-1]]

    def grid(self, cut):
        rule = CUT_RULES[cut]
        margin = max(rule["below"], rule["above"], rule["endcap"])
        size = rule["size"]
        space = rule["space"]
        columns = int(math.floor((self.um("width") - 2 * margin + space) / (size + space) + 1e-9))
        rows = int(math.floor((self.um("height") - 2 * margin + space) / (size + space) + 1e-9))
        if columns > 3 and rows > 3 and cut in ARRAY_SPACE:
            wide = ARRAY_SPACE[cut]
            columns = int(math.floor((self.um("width") - 2 * margin + wide) / (size + wide) + 1e-9))
        return max(columns, 0), max(rows, 0)

    def count(self, cut):
        columns, rows = self.grid(cut)
        return columns * rows

    def draw_at(self, cell, x, y):
        """Place the stack with its lower left corner at (x, y) in um."""
        width, height = self.um("width"), self.um("height")
        for metal in self.levels:
            rect(cell, metal, x, y, x + width, y + height)
        for cut in self.cuts():
            rule = CUT_RULES[cut]
            size = rule["size"]
            columns, rows = self.grid(cut)
            wide = columns > 3 and rows > 3 and cut in ARRAY_SPACE
            pitch_x = size + (ARRAY_SPACE[cut] if wide else rule["space"])
            pitch_y = size + rule["space"]
            span_x = columns * pitch_x - (pitch_x - size)
            span_y = rows * pitch_y - (pitch_y - size)
            x0 = x + round((width - span_x) / 2, 3)
            y0 = y + round((height - span_y) / 2, 3)
            x0, y0 = snap(x0), snap(y0)
            for column in range(columns):
                for row in range(rows):
                    left = x0 + column * pitch_x
                    bottom = y0 + row * pitch_y
                    rect(cell, cut, left, bottom, left + size, bottom + size)

    def draw(self, layout, cell):
        self.draw_at(cell, 0, 0)
