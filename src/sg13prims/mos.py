import math

import klayout.db as db

from .kit import CUT_RULES, METALS, SHEET_RESISTANCE, line_limit_ma, pcell
from .primitive import Device, Primitive, rect
from .quantities import Param, ParamError
from .strap import DENSITY_SOURCE, _snap

# DEVICE TABLE
# pitch: source/drain line pitch the PCell draws at its minimum contact spacing
DEVICES = {
    "sg13_lv_nmos": dict(pcell="nmos", length=(0.13, 10.0), pitch=0.51, hv=False),
    "sg13_hv_nmos": dict(pcell="nmosHV", length=(0.45, 10.0), pitch=0.83, hv=True),
    "sg13_lv_pmos": dict(pcell="pmos", length=(0.13, 10.0), pitch=0.51, hv=False),
}
PCELL_LINE = (0.07, 0.23)  # Metal1 line of the PCell, left and right edge from the line origin
ACTIV_EDGE = 0.07          # Activ edge to the first line origin
POLY_CONTACT = 0.3         # Cnt.a with Cnt.d on both sides, the shortest poly bar that holds a contact


class MosArray(Primitive):
    """A multi-finger MOS device with stacked metal over every source and drain line."""

    ports = ("d", "g", "s", "b")

    model = Param(None, choices=set(DEVICES), default="sg13_lv_nmos", source="SG13G2 device list")
    finger_width = Param("um", min=0.3, max=20, grid=0.01,
                         source="IHP PCell traps: a finger under 0.3 um off the 10 nm grid has no contacts")
    length = Param("um", min=0.13, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly (Gat.a1, Gat.a3)")
    fingers = Param(None, min=1, max=200)
    current = Param("mA", min=0, max=500, default="0 mA", source=DENSITY_SOURCE)
    line_top = Param(None, choices=("Metal1", "Metal2", "Metal3", "Metal4"), default="Metal2")  # Metal1: the bare PCell line
    gate_bar = Param("um", min=0.3, max=5, grid=0.005, default="0.6 um",
                     source="SG13G2 Layout Rules, section 5.16 Metal1 (M1.a)")
    gate_current = Param("mA", min=0, max=100, default="0 mA", source=DENSITY_SOURCE)

    # DRAWN LINE WIDTHS
    M1_LINE = 0.21  # covers a Via1 with V1.c on both sides

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        spec = DEVICES[self.model]
        low, high = spec["length"]
        if not low - 1e-9 <= self.um("length") <= high + 1e-9:
            raise ParamError(f"MosArray.length = {self.um('length')} um: {self.model} allows {low} to {high} um "
                             "(SG13G2 Layout Rules, section 5.8 GatPoly)")
        if spec["hv"] and self.um("finger_width") < 0.3:
            raise ParamError("MosArray.finger_width: sg13_hv_nmos needs 0.3 um or more")
        self.spec = spec
        self.pitch = spec["pitch"] + (self.um("length") - spec["length"][0])
        self.layers = METALS[:METALS.index(self.line_top) + 1]
        self.check_lines()
        self.check_gate_bar()

    # CURRENT DENSITY

    def line_widths(self):
        """Drawn width of each layer of a source or drain line."""
        # Mn.e asks 0.24 um of space once a line is wider than 0.3 um
        upper = _snap(self.pitch - 0.21)
        if upper > 0.3 + 1e-9:
            upper = _snap(min(self.pitch - 0.24, 1.0))
        if self.line_top == "Metal1":
            return {"Metal1": PCELL_LINE[1] - PCELL_LINE[0]}
        widths = {"Metal1": self.M1_LINE}
        for metal in self.layers[1:]:
            widths[metal] = upper
        return widths

    def line_current(self):
        """RMS current of the busiest line: an inner line serves two fingers."""
        per_finger = self.value("current", "mA") / self.fingers
        return per_finger * (2 if self.fingers > 1 else 1)

    def line_shares(self):
        widths = self.line_widths()
        conductance = {metal: widths[metal] / SHEET_RESISTANCE[metal] for metal in self.layers}
        total = sum(conductance.values())
        current = self.line_current()
        return {metal: current * conductance[metal] / total for metal in self.layers}

    def check_lines(self):
        widths = self.line_widths()
        for metal, share in self.line_shares().items():
            limit = line_limit_ma(metal, widths[metal])
            if share > limit + 1e-9:
                raise ParamError(
                    f"MosArray {self.name}: {metal} line of {widths[metal]} um carries {share:.3f} mA of "
                    f"{self.line_current():.3f} mA, above its {limit:.3f} mA ({DENSITY_SOURCE})")

    def check_gate_bar(self):
        limit = line_limit_ma("Metal1", self.um("gate_bar"))
        # the bar is fed from both ends, so each half carries half the gate current
        half = self.value("gate_current", "mA") / 2
        if half > limit + 1e-9:
            raise ParamError(f"MosArray {self.name}: gate bar of {self.um('gate_bar')} um Metal1 carries "
                             f"{half:.3f} mA per end, above {limit:.3f} mA ({DENSITY_SOURCE})")

    # NETLIST

    def devices(self):
        total = _snap(self.um("finger_width") * self.fingers, 0.01)
        params = {"w": f"{total:g}u", "l": f"{self.um('length'):g}u", "ng": self.fingers}
        return [Device("M1", self.model, {"d": "d", "g": "g", "s": "s", "b": "b"}, params)]

    # GEOMETRY

    def line_count(self):
        return self.fingers + 1

    def line_x(self, index):
        """Centre of source/drain line `index`; even lines are sources."""
        return ACTIV_EDGE + (PCELL_LINE[1] - PCELL_LINE[0]) / 2 + index * self.pitch

    def source_lines(self):
        return [i for i in range(self.line_count()) if i % 2 == 0]

    def drain_lines(self):
        return [i for i in range(self.line_count()) if i % 2 == 1]

    def gate_x(self, index):
        return self.line_x(index) + self.pitch / 2

    def active_width(self):
        return _snap(self.fingers * self.pitch + 0.3)

    def draw(self, layout, cell):
        finger = self.um("finger_width")
        total = _snap(finger * self.fingers, 0.01)
        device = pcell(layout, DEVICES[self.model]["pcell"], w=f"{total:g}u", l=f"{self.um('length'):g}u",
                       ng=self.fingers)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        self.draw_lines(cell, finger)
        self.draw_gate_bar(cell, finger)

    def draw_lines(self, cell, finger):
        widths = self.line_widths()
        if self.line_top == "Metal1":
            return
        for index in range(self.line_count()):
            centre = self.line_x(index)
            for metal in self.layers:
                half = widths[metal] / 2
                rect(cell, metal, _snap(centre - half), 0, _snap(centre + half), finger)
            for lower, cut in zip(self.layers[:-1], ("Via1", "Via2", "Via3")):
                rule = CUT_RULES[cut]
                size, space = rule["size"], rule["space"]
                count = int(math.floor((finger - 2 * rule["endcap"] + space) / (size + space) + 1e-9))
                span = count * (size + space) - space
                start = _snap((finger - span) / 2)
                for row in range(count):
                    bottom = _snap(start + row * (size + space))
                    rect(cell, cut, _snap(centre - size / 2), bottom, _snap(centre + size / 2), bottom + size)

    def gate_span(self):
        """Left and right end of the poly bar, wide enough for one contact under a single finger."""
        left = self.gate_x(0) - self.um("length") / 2
        right = self.gate_x(self.fingers - 1) + self.um("length") / 2
        short = POLY_CONTACT - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        return _snap(left), _snap(right)

    def gate_bar_box(self):
        """Metal1 gate bar below the fingers, over the whole poly bar: (x1, y1, x2, y2)."""
        left, right = self.gate_span()
        top = -0.25
        return (left, _snap(top - self.um("gate_bar")), right, top)

    def draw_gate_bar(self, cell, finger):
        left, right = self.gate_span()
        poly_top, poly_bottom = -0.15, -0.62
        rect(cell, "GatPoly", left, poly_bottom, right, poly_top)
        x1, y1, x2, y2 = self.gate_bar_box()
        rect(cell, "Metal1", x1, y1, x2, y2)
        size, space = 0.16, 0.18
        count = int(math.floor((right - left - 2 * 0.07 + space) / (size + space)))
        span = count * (size + space) - space
        start = _snap(left + (right - left - span) / 2)
        y = _snap((poly_top + poly_bottom) / 2 - size / 2)
        for index in range(count):
            x = _snap(start + index * (size + space))
            rect(cell, "Cont", x, y, x + size, y + size)
