import math

from .kit import CURRENT_LIMITS, DENSITY_SOURCE, METAL_RULES, METALS, MIN_AREA, SLIT_WIDTH, line_limit_ma, snap
from .primitive import Primitive, rect
from .quantities import Param, ParamError, Relation


class Strap(Primitive):
    """A straight metal strap whose width follows from its design RMS current."""

    layer = Param(None, choices=METALS, default="Metal2", source="SG13G2 layer table")
    current = Param("mA", min=0, max=1000, source=DENSITY_SOURCE)
    length = Param("um", min=0.2, max=2000, grid=0.005)
    width = Param("um", min=0, max=30, grid=0.005, default="0 um",
                  source="SG13G2 Layout Rules, section 7.3 Metal Slits (Slt.c); 0 picks the narrowest legal width")

    relations = (
        Relation("length times the width the current needs at least the least area of the layer",
                 lambda strap: strap.um("length") * max(strap.um("width"), Strap.needed_width(
                     strap.layer, strap.value("current", "mA"))) >= MIN_AREA.get(strap.layer, 0) - 1e-9,
                 "SG13G2 Layout Rules, M1.d and Mn.d"),
    )

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        needed = self.needed_width(self.layer, self.value("current", "mA"))
        if self.um("width") == 0:
            self.drawn_width = needed
        else:
            self.drawn_width = self.um("width")
            limit = line_limit_ma(self.layer, self.drawn_width)
            if limit < self.value("current", "mA") - 1e-9:
                raise ParamError(f"Strap.width = {self.drawn_width} um: {self.layer} carries {limit:.3f} mA, "
                                 f"below {self.value('current', 'mA'):.3f} mA ({DENSITY_SOURCE})")
        if self.drawn_width > SLIT_WIDTH + 1e-9:
            raise ParamError(f"Strap.current = {self.value('current', 'mA'):g} mA: it needs {self.drawn_width} um of "
                             f"{self.layer}, wider than {SLIT_WIDTH:g} um, where a strap needs slits (SG13G2 Layout "
                             "Rules, section 7.3 Metal Slits, Slt.c). Split the current over several straps.")

    @staticmethod
    def needed_width(layer_name, current_ma):
        minimum = METAL_RULES[layer_name]["width"]
        if line_limit_ma(layer_name, minimum) >= current_ma:
            return minimum
        rule = CURRENT_LIMITS[layer_name]
        width = current_ma / rule["density"]
        if rule["narrow"] is not None:
            width = max(width, rule["narrow"][1] + 0.005)
        return snap(math.ceil(width / 0.005 - 1e-9) * 0.005)

    def draw(self, layout, cell):
        rect(cell, self.layer, 0, 0, self.um("length"), self.drawn_width)
