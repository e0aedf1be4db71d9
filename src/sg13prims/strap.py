import math

from .kit import CURRENT_LIMITS, DENSITY_SOURCE, METAL_RULES, METALS, MIN_AREA, SLIT_WIDTH, line_limit_ma, snap
from .primitive import Primitive, rect
from .quantities import Param, ParamError, Relation

# least width of each metal by the rule ID of the kit's DRC deck
WIDTH_RULES = {"Metal1": "M1.a", "Metal2": "M2.a", "Metal3": "M3.a", "Metal4": "M4.a", "Metal5": "M5.a",
               "TopMetal1": "TM1.a", "TopMetal2": "TM2.a"}


def least_width(layer_name):
    return METAL_RULES[layer_name]["width"]


class ParamRelation(Relation):
    """A relation refused under the name of one parameter, with the figure and the rule that apply to the instance."""

    def __init__(self, param, text, holds, why, cite, source):
        super().__init__(text, holds, source)
        self.param = param
        self.why = why
        self.cite = cite

    def check(self, owner, instance):
        if not self.holds(instance):
            raise ParamError(f"{owner}.{self.param} = {instance.um(self.param):g} um: {self.text} does not hold, "
                             f"{self.why(instance)} ({self.cite(instance)})")


def _carries(strap):
    return line_limit_ma(strap.layer, strap.um("width")) >= strap.value("current", "mA") - 1e-9


class Strap(Primitive):
    """A straight metal strap whose width follows from its design RMS current."""

    layer = Param(None, choices=METALS, default="Metal2", source="SG13G2 layer table")
    current = Param("mA", min=0, max=1000, source=DENSITY_SOURCE)
    length = Param("um", min=0.2, max=2000, grid=0.005)
    width = Param("um", min=0, max=30, grid=0.005, default="0 um",
                  source="SG13G2 Layout Rules, section 7.3 Metal Slits (Slt.c); 0 picks the narrowest legal width")

    # The width relations come first, since the current of a line is only defined from the least width up.
    relations = (
        ParamRelation("width", "width 0 or at least the least width of the layer",
                      lambda strap: strap.um("width") == 0 or strap.um("width") >= least_width(strap.layer) - 1e-9,
                      lambda strap: f"{least_width(strap.layer):g} um on {strap.layer}",
                      lambda strap: f"SG13G2 Layout Rules, {WIDTH_RULES[strap.layer]}",
                      "SG13G2 Layout Rules, M1.a, Mn.a, TM1.a and TM2.a"),
        ParamRelation("width", "width 0 or a width that carries the current",
                      lambda strap: strap.um("width") == 0 or _carries(strap),
                      lambda strap: f"{strap.layer} carries {line_limit_ma(strap.layer, strap.um('width')):.3f} mA, "
                                    f"below {strap.value('current', 'mA'):.3f} mA",
                      lambda strap: DENSITY_SOURCE, DENSITY_SOURCE),
        # a strap shorter than the width of its layer breaks the width rule across its length
        ParamRelation("length", "length at least the least width of the layer",
                      lambda strap: strap.um("length") >= least_width(strap.layer) - 1e-9,
                      lambda strap: f"{least_width(strap.layer):g} um on {strap.layer}",
                      lambda strap: f"SG13G2 Layout Rules, {WIDTH_RULES[strap.layer]}",
                      "SG13G2 Layout Rules, TM1.a and TM2.a"),
        Relation("length times the width the current needs at least the least area of the layer",
                 lambda strap: strap.um("length") * max(strap.um("width"), Strap.needed_width(
                     strap.layer, strap.value("current", "mA"))) >= MIN_AREA.get(strap.layer, 0) - 1e-9,
                 "SG13G2 Layout Rules, M1.d and Mn.d"),
    )

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        needed = self.needed_width(self.layer, self.value("current", "mA"))
        self.drawn_width = self.um("width") or needed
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
