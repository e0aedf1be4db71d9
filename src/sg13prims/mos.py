import math

import klayout.db as db

from .kit import (CUT_CURRENT, CUT_RULES, DENSITY_SOURCE, METAL_RULES, METALS, SHEET_RESISTANCE, line_limit_ma,
                  MIN_AREA, pcell, rule, snap)
from .primitive import Device, Primitive, rect
from .quantities import Count, Param, ParamError, Relation
from .strap import ParamRelation

# DEVICE TABLE
# pitch: source/drain line pitch the PCell draws at its minimum contact spacing
# gate: the GatPoly rule that sets the least length of the model
DEVICES = {
    "sg13_lv_nmos": dict(pcell="nmos", length=(rule("Gat_a1"), 10.0), gate="Gat.a1", pitch=0.51, hv=False),
    "sg13_hv_nmos": dict(pcell="nmosHV", length=(rule("Gat_a3"), 10.0), gate="Gat.a3", pitch=0.83, hv=True),
    "sg13_lv_pmos": dict(pcell="pmos", length=(rule("Gat_a2"), 10.0), gate="Gat.a2", pitch=0.51, hv=False),
}
LEAST_LENGTHS = ", ".join(f"{spec['length'][0]:g} um for {model} ({spec['gate']})" for model, spec in DEVICES.items())
PCELL_LINE = (0.07, 0.23)  # Metal1 line of the PCell, left and right edge from the line origin
ACTIV_EDGE = 0.07          # Activ edge to the first line origin
PCELL_CONTACT_END = 0.07   # line end to its first contact, as the PCell draws it

# GATE BAR under the fingers
CONT = CUT_RULES["Cont"]
POLY_CONTACT = round(CONT["size"] + 2 * rule("Cnt_d"), 3)  # the shortest poly bar that holds a contact
POLY_BAR = (-0.62, -0.15)  # reaches into the PCell's gate ends, which stop Gat.c past the Activ
GATE_BAR_TOP = -0.25       # Metal1 top edge, beyond M1.b from the PCell's lines that end at the Activ


class MosArray(Primitive):
    """A multi-finger MOS device with stacked metal over every source and drain line."""

    ports = ("d", "g", "s", "b")

    model = Param(None, choices=set(DEVICES), default="sg13_lv_nmos", source="SG13G2 device list")
    finger_width = Param("um", min=0.3, max=20, grid=0.01,
                         source="IHP PCell traps: a finger under 0.3 um off the 10 nm grid has no contacts")
    length = Param("um", min=0.13, max=10, grid=0.01,
                   source="SG13G2 Layout Rules, section 5.8 GatPoly: Gat.a1 and Gat.a3 are the least lengths, 10 um is a design bound")
    fingers = Count(min=1, max=200)
    current = Param("mA", min=0, max=500, default="0 mA", source=DENSITY_SOURCE)
    line_top = Param(None, choices=("Metal1", "Metal2", "Metal3", "Metal4"), default="Metal2")  # Metal1: the bare PCell line
    gate_bar = Param("um", min=0.3, max=5, grid=0.005, default="0.6 um",
                     source="design bounds; 0.3 um holds the contact row with M1.c1 to spare")
    gate_current = Param("mA", min=0, max=100, default="0 mA", source=DENSITY_SOURCE)
    line_ends = Param(None, choices=("flush", "staggered"), default="flush")  # staggered: bars at the Activ edges
    down_lines = Param(None, choices=("source", "drain"), default="source")  # the other lines leave upwards
    down_exit = Param("um", min=0, max=50, grid=0.005, default="0 um")
    up_exit = Param("um", min=0, max=50, grid=0.005, default="0 um")
    exit_length = Param("um", min=0, max=5, grid=0.005, default="0 um")  # widened line end inside the finger

    # The upper layers of a line end on the caller's bars, so only its Metal1, which ends at the Activ, is held here.
    relations = (
        ParamRelation("length", "length at least the least length of the model",
                      lambda array: array.um("length") >= DEVICES[array.model]["length"][0] - 1e-9,
                      lambda array: f"{array.model} allows {DEVICES[array.model]['length'][0]:g} um",
                      lambda array: f"SG13G2 Layout Rules, section 5.8 GatPoly, {DEVICES[array.model]['gate']}",
                      f"SG13G2 Layout Rules, section 5.8 GatPoly: {LEAST_LENGTHS}"),
        Relation("finger width times the Metal1 line width at least M1.d",
                 lambda array: array.um("finger_width") * array.line_widths()["Metal1"] >= MIN_AREA["Metal1"] - 1e-9,
                 "SG13G2 Layout Rules, M1.d"),
        Relation("finger width at least exit_length + Mn.e + one Via1 with V1.c1 at both ends",
                 lambda array: array.line_ends == "flush" or array.line_top == "Metal1"
                 or array.um("finger_width") >= array.stagger() + array.LEAST_SPAN - 1e-9,
                 "SG13G2 Layout Rules, Mn.e and V1.c1"),
    )

    # DRAWN LINE WIDTHS
    M1_LINE = round(CUT_RULES["Via1"]["size"] + 2 * CUT_RULES["Via1"]["below"], 3)  # covers a Via1 with V1.c
    END_SPACE = rule("Mn_e")  # a line end to the widened exit of its neighbour
    LEAST_SPAN = round(CUT_RULES["Via1"]["size"] + 2 * CUT_RULES["Via1"]["endcap"], 3)  # one Via1 on a line

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        spec = DEVICES[self.model]
        if spec["hv"] and self.um("finger_width") < 0.3:
            raise ParamError("MosArray.finger_width: sg13_hv_nmos needs 0.3 um or more")
        if self.line_ends == "flush" and (self.um("down_exit") > 0 or self.um("up_exit") > 0
                                          or self.um("exit_length") > 0):
            raise ParamError(f"MosArray {self.name}: exits need line_ends = staggered, so that the neighbours of "
                             "an exit end before it widens")
        self.check_lines()
        self.check_gate_bar()

    @property
    def pitch(self):
        spec = DEVICES[self.model]
        return spec["pitch"] + (self.um("length") - spec["length"][0])

    @property
    def layers(self):
        return METALS[:METALS.index(self.line_top) + 1]

    # CURRENT DENSITY

    def line_widths(self):
        """Drawn width of each layer of a source or drain line."""
        # a line wider than Mn.e_w needs the wide space Mn.e from its neighbours
        upper = snap(self.pitch - METAL_RULES["Metal2"]["space"])
        if upper > rule("Mn_e_w") + 1e-9:
            upper = snap(min(self.pitch - METAL_RULES["Metal2"]["wide_space"], 1.0))
        if self.line_top == "Metal1":
            return {"Metal1": PCELL_LINE[1] - PCELL_LINE[0]}
        widths = {"Metal1": self.M1_LINE}
        for metal in self.layers[1:]:
            widths[metal] = upper
        return widths

    def exit_width(self):
        """Width of a line past the Activ, where its two neighbours have ended."""
        return snap(min(2 * self.pitch - self.END_SPACE, 2.0))

    def line_current(self):
        """RMS current of the busiest line: an inner line serves two fingers."""
        per_finger = self.value("current", "mA") / self.fingers
        return per_finger * (2 if self.fingers > 1 else 1)

    def shares(self, widths):
        conductance = {metal: width / SHEET_RESISTANCE[metal] for metal, width in widths.items()}
        total = sum(conductance.values())
        return {metal: self.line_current() * value / total for metal, value in conductance.items()}

    def line_shares(self):
        """Current of each layer along the finger, shared by conductance, at the whole line current."""
        return self.shares(self.line_widths())

    def segments(self):
        """(segment, layer, width, current) of every layer of the busiest line."""
        widths = self.line_widths()
        found = [("finger", metal, widths[metal], share) for metal, share in self.line_shares().items()]
        if self.line_top != "Metal1" and self.line_ends == "staggered":
            # Metal1 ends at the Activ edge, so the upper layers alone carry the line into its bar: on the widened
            # exit where there is one, on the bare line otherwise
            if self.um("exit_length") > 0:
                ends, name = {metal: self.exit_width() for metal in self.layers[1:]}, "exit"
            else:
                ends, name = {metal: widths[metal] for metal in self.layers[1:]}, "junction"
            found += [(name, metal, ends[metal], share) for metal, share in self.shares(ends).items()]
            found.append(("far end", "Metal1", widths["Metal1"], self.far_end_current()))
        return found

    def far_end_current(self):
        """Current of the Metal1 alone between the far Activ edge of a staggered line and its nearest Via1.

        The line collects its current evenly along the finger, so this is the line current times that length over
        the finger.
        """
        finger = self.um("finger_width")
        worst = 0.0
        for index in range(min(self.line_count(), 3)):
            upwards = self.leaves_upwards(index)
            rows = self.via_rows("Via1", self.via_span(index), from_top=upwards)
            if not rows:
                return self.line_current()
            bare = rows[0] if upwards else finger - (rows[-1] + CUT_RULES["Via1"]["size"])
            worst = max(worst, bare / finger)
        return self.line_current() * worst

    def contact_count(self):
        """Contacts the PCell places along one source or drain line."""
        rule = CUT_RULES["Cont"]
        return int(math.floor((self.um("finger_width") - 2 * PCELL_CONTACT_END + rule["space"])
                              / (rule["size"] + rule["space"]) + 1e-9))

    def stagger(self):
        """How far the upper layers of a staggered line end short of the far Activ edge."""
        return snap(self.END_SPACE + self.um("exit_length"))

    def via_span(self, index):
        """Bottom and top of the upper layers of line `index` over the finger."""
        finger = self.um("finger_width")
        bottom, top = 0.0, finger
        if self.line_ends == "staggered":
            if self.line_role(index) == self.down_lines:
                top = snap(finger - self.stagger())
            else:
                bottom = self.stagger()
        return bottom, top

    def via_rows(self, cut, span, from_top=False):
        """Cut rows along a line: centred on a flush line, packed from the exit end of a staggered one, so that
        its widened exit holds the first row."""
        rule = CUT_RULES[cut]
        size, space = rule["size"], rule["space"]
        count = int(math.floor((span[1] - span[0] - 2 * rule["endcap"] + space) / (size + space) + 1e-9))
        if self.line_ends == "flush":
            start = snap(span[0] + (span[1] - span[0] - (count * (size + space) - space)) / 2)
            return [snap(start + row * (size + space)) for row in range(count)]
        if from_top:
            return sorted(snap(span[1] - rule["endcap"] - size - row * (size + space)) for row in range(count))
        return [snap(span[0] + rule["endcap"] + row * (size + space)) for row in range(count)]

    def leaves_upwards(self, index):
        return self.line_ends == "staggered" and self.line_role(index) != self.down_lines

    def cut_loads(self):
        """(cut, count per line, current it must carry) for the busiest line."""
        current = self.line_current()
        loads = [("Cont", self.contact_count(), current)]
        if self.line_top == "Metal1":
            return loads
        span = self.via_span(1 if self.line_count() > 1 else 0)
        # past the Activ only the upper layers carry on, so every cut below them carries their share
        carried = self.shares({metal: self.line_widths()[metal] for metal in self.layers})
        if self.line_ends == "staggered":
            carried = self.shares({metal: self.exit_width() for metal in self.layers[1:]})
        for position, cut in enumerate(("Via1", "Via2", "Via3")[:len(self.layers) - 1]):
            above = sum(value for metal, value in carried.items() if self.layers.index(metal) > position)
            loads.append((cut, len(self.via_rows(cut, span)), above))
        return loads

    def check_lines(self):
        for segment, metal, width, current in self.segments():
            limit = line_limit_ma(metal, width)
            if current > limit + 1e-9:
                raise ParamError(
                    f"MosArray {self.name}: {metal} line of {width} um carries {current:.3f} mA of "
                    f"{self.line_current():.3f} mA along the {segment}, above its {limit:.3f} mA ({DENSITY_SOURCE})")
        for cut, count, current in self.cut_loads():
            if count * CUT_CURRENT[cut] < current - 1e-9:
                raise ParamError(
                    f"MosArray {self.name}: {count} {cut} per line carry {count * CUT_CURRENT[cut]:.2f} mA, "
                    f"below the {current:.3f} mA of a line ({DENSITY_SOURCE})")

    def check_gate_bar(self):
        limit = line_limit_ma("Metal1", self.um("gate_bar"))
        # the bar is fed from both ends, so each half carries half the gate current
        half = self.value("gate_current", "mA") / 2
        if half > limit + 1e-9:
            raise ParamError(f"MosArray {self.name}: gate bar of {self.um('gate_bar')} um Metal1 carries "
                             f"{half:.3f} mA per end, above {limit:.3f} mA ({DENSITY_SOURCE})")

    # NETLIST

    def devices(self):
        total = snap(self.um("finger_width") * self.fingers, 0.01)
        params = {"w": f"{total:g}u", "l": f"{self.um('length'):g}u", "ng": self.fingers}
        return [Device("M1", self.model, {"d": "d", "g": "g", "s": "s", "b": "b"}, params)]

    # GEOMETRY

    def line_count(self):
        return self.fingers + 1

    def line_x(self, index):
        """Centre of source/drain line `index`; even lines are sources."""
        return ACTIV_EDGE + (PCELL_LINE[1] - PCELL_LINE[0]) / 2 + index * self.pitch

    def line_role(self, index):
        return "source" if index % 2 == 0 else "drain"

    def source_lines(self):
        return [i for i in range(self.line_count()) if i % 2 == 0]

    def drain_lines(self):
        return [i for i in range(self.line_count()) if i % 2 == 1]

    def gate_x(self, index):
        return self.line_x(index) + self.pitch / 2

    def active_width(self):
        return snap(self.fingers * self.pitch + 2 * ACTIV_EDGE + PCELL_LINE[1] - PCELL_LINE[0])

    def draw(self, layout, cell):
        finger = self.um("finger_width")
        total = snap(finger * self.fingers, 0.01)
        device = pcell(layout, DEVICES[self.model]["pcell"], w=f"{total:g}u", l=f"{self.um('length'):g}u",
                       ng=self.fingers)
        cell.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        self.draw_lines(cell, finger)
        self.draw_gate_bar(cell, finger)

    def draw_lines(self, cell, finger):
        widths = self.line_widths()
        if self.line_top == "Metal1":
            return
        exit_half = self.exit_width() / 2
        inside = self.um("exit_length")
        for index in range(self.line_count()):
            centre = self.line_x(index)
            rect(cell, "Metal1", snap(centre - widths["Metal1"] / 2), 0, snap(centre + widths["Metal1"] / 2), finger)
            span = self.via_span(index)
            for metal in self.layers[1:]:
                half = widths[metal] / 2
                rect(cell, metal, snap(centre - half), span[0], snap(centre + half), span[1])

            # widened exit from inside the finger out to the bar
            upwards = self.leaves_upwards(index)
            outside = self.um("up_exit") if upwards else self.um("down_exit")
            if self.line_ends == "staggered" and (inside > 0 or outside > 0):
                low, high = (snap(finger - inside), snap(finger + outside)) if upwards else (-outside, inside)
                for metal in self.layers[1:]:
                    rect(cell, metal, snap(centre - exit_half), low, snap(centre + exit_half), high)
            for cut in ("Via1", "Via2", "Via3")[:len(self.layers) - 1]:
                size = CUT_RULES[cut]["size"]
                for bottom in self.via_rows(cut, span, from_top=upwards):
                    rect(cell, cut, snap(centre - size / 2), bottom, snap(centre + size / 2), snap(bottom + size))

    def gate_span(self):
        """Left and right end of the poly bar, wide enough for one contact under a single finger."""
        left = self.gate_x(0) - self.um("length") / 2
        right = self.gate_x(self.fingers - 1) + self.um("length") / 2
        short = POLY_CONTACT - (right - left)
        if short > 0:
            left, right = left - short / 2, right + short / 2
        return snap(left), snap(right)

    def gate_bar_box(self):
        """Metal1 gate bar below the fingers, over the whole poly bar: (x1, y1, x2, y2)."""
        left, right = self.gate_span()
        return (left, snap(GATE_BAR_TOP - self.um("gate_bar")), right, GATE_BAR_TOP)

    def draw_gate_bar(self, cell, finger):
        left, right = self.gate_span()
        poly_bottom, poly_top = POLY_BAR
        rect(cell, "GatPoly", left, poly_bottom, right, poly_top)
        x1, y1, x2, y2 = self.gate_bar_box()
        rect(cell, "Metal1", x1, y1, x2, y2)
        size, space = CONT["size"], CONT["space"]
        count = int(math.floor((right - left - 2 * rule("Cnt_d") + space) / (size + space)))
        span = count * (size + space) - space
        start = snap(left + (right - left - span) / 2)
        y = snap((poly_top + poly_bottom) / 2 - size / 2)
        for index in range(count):
            x = snap(start + index * (size + space))
            rect(cell, "Cont", x, y, x + size, y + size)
