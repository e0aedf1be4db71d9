import math

import klayout.db as db

from .kit import CUT_RULES, DENSITY_SOURCE, METAL_RULES, SLIT_WIDTH, TEXT_DATATYPE, layer, snap, units
from .mos import GATE_BAR_TOP, MosArray
from .rings import NWELL_TIE_ENCLOSURE, PSD_ENCLOSURE, isolated_nest
from .primitive import Device, Primitive, rect
from .quantities import Count, Param, ParamError, Relation
from .strap import Strap
from .viastack import ViaStack

SIDES = {"A": "P", "B": "N"}

# Each pattern maps onto its complement under the mirror about the array axis, so every unit of one side has a
# mirror image on the other. From four units per side both sides also share one centroid.
PATTERNS = {2: "ABAB", 4: "ABBABAAB", 8: "ABBABAAB" * 2}


class SwitchPair(Primitive):
    """Differential switch and cascode, each side split into units that mirror the other side's."""

    ports = ("OUTP", "OUTN", "GP", "GN", "VCAS", "VSS", "VDDD")

    switch_width = Param("um", min=10, max=4000, grid=0.01)
    cascode_width = Param("um", min=10, max=4000, grid=0.01)
    switch_finger = Param("um", min=0.3, max=20, grid=0.01, default="10 um",
                          source="IHP PCell traps: contacts need 0.3 um or more on the 10 nm grid")
    cascode_finger = Param("um", min=0.3, max=20, grid=0.01, default="10 um",
                           source="IHP PCell traps: contacts need 0.3 um or more on the 10 nm grid")
    switch_length = Param("um", min=0.13, max=1, grid=0.01, default="0.13 um",
                          source="SG13G2 Layout Rules, section 5.8 GatPoly: Gat.a1 is the least length, 1 um a design bound")
    cascode_length = Param("um", min=0.45, max=2, grid=0.01, default="0.45 um",
                           source="SG13G2 Layout Rules, section 5.8 GatPoly: Gat.a3 is the least length, 2 um a design bound")
    units_per_side = Count(choices=set(PATTERNS), default=2,
                           source="mirror patterns A B A B and A B B A B A A B, and the doubled second one")
    current = Param("mA", min=0.1, max=200, default="30 mA", source=DENSITY_SOURCE)  # RMS per side
    gate_current = Param("mA", min=0, max=100, default="13 mA", source=DENSITY_SOURCE)  # RMS per side
    cascode_gate_current = Param("mA", min=0, max=6.5, default="1 mA",  # RMS of one unit
                                 source="a larger current needs a gate plate over the 5 um that MosArray draws")
    line_exit = Param("um", min=0, max=5, grid=0.005, default="2 um",
                      source="widened end of every line inside its finger, so that no line meets its bar on bare "
                             "Metal2")

    relations = (
        Relation("switch_finger and cascode_finger at least line_exit + Mn.e + one Via1 with V1.c1 at both ends",
                 lambda pair: min(pair.um("switch_finger"), pair.um("cascode_finger"))
                 >= pair.um("line_exit") + MosArray.END_SPACE + MosArray.LEAST_SPAN - 1e-9,
                 "SG13G2 Layout Rules, Mn.e and V1.c1"),
        Relation("switch_finger and cascode_finger at least 2 line_exit + M2.b between the facing exits",
                 lambda pair: min(pair.um("switch_finger"), pair.um("cascode_finger"))
                 >= 2 * pair.um("line_exit") + METAL_RULES["Metal2"]["space"] - 1e-9,
                 "SG13G2 Layout Rules, M2.b"),
    )

    # SPACINGS (um)
    TAP = 0.36          # p-well tap column on each unit boundary, Activ and Metal1
    TAP_GAP = 0.7       # tap Activ to device Activ, TGO.b beyond the thick oxide
    SHEET_INSET = 0.3   # gate sheet edge to the tap column of the unit boundary
    NODE_BAR = 1.0      # at least, more where the drain and source lines fall far apart
    OUT_BAR = 3.0       # two rows of TopVia1
    OUT_ROW = 4.0       # two rows of TopVia2 under every stub
    OUT_ROW_GAP = 2.0   # TM2.b
    VSS_BAR = 6.0       # the source strap runs to one pin, so it is wider than its current needs
    ROW_GAP = 0.6       # VSS bar to the gate rows and between the rows
    EXIT_GAP = 1.0      # between the two gate exits at the axis
    RING_MARGIN = 1.0
    TAP_CONTACT_PITCH = 0.5  # contacts along a tap column, looser than Cnt.b
    TAP_VIA_PITCH = 0.45     # Via1 from a tap column to its Metal2 tie, looser than V1.b
    TAP_CUT_END = 0.1        # column end to its first cut
    TAP_TIE = 3.0            # Metal2 tie from the foot of each tap column down to the source bar
    TAP_TIE_WIDTH = 0.3
    VCAS_GAP = 0.3      # output bar to the VCAS strap, Mn.e
    VCAS_STRAP = 1.0    # at least, Metal2 and Metal3 over the top of the cascode gate plate

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        count = self.units_per_side
        self.pattern = PATTERNS[count]

        # The cascode gate currents of the two sides cancel only at the carrier, so every unit's gate current
        # reaches the VCAS pins at both edges. Its gate bar is therefore a Metal1 plate under the output bar, up to
        # a Metal2 and Metal3 strap that runs to both edges. Metal2 takes more than half of the current where the
        # strap meets the pins (56 % at ff_cold), so the strap is as wide as 60 % needs on Metal2.
        cascode_gate = self.value("cascode_gate_current", "mA")
        self.vcas_height = max(self.VCAS_STRAP, Strap.needed_width("Metal2", 0.6 * cascode_gate))
        plate = snap(self.OUT_BAR + self.VCAS_GAP + self.vcas_height + GATE_BAR_TOP)
        self.switch = self._unit_array("switch", "sg13_lv_nmos", self.um("switch_width"), self.um("switch_finger"),
                                       self.um("switch_length"), "source")
        self.cascode = self._unit_array("cascode", "sg13_hv_nmos", self.um("cascode_width"),
                                        self.um("cascode_finger"), self.um("cascode_length"), "drain",
                                        gate_bar=f"{plate} um", gate_current=f"{cascode_gate} mA")
        side = self.value("current", "mA")
        gate = self.value("gate_current", "mA")
        self.sheet = Strap(layer="Metal1", current=f"{gate / count} mA", length="10 um")
        if self.sheet.drawn_width > self.sheet_width() + 1e-9:
            raise ParamError(f"SwitchPair {self.name}: gate_current = {gate:g} mA over {count} units per side needs "
                             f"{self.sheet.drawn_width} um of Metal1 gate sheet per unit, and units of "
                             f"{self.switch.fingers} switch fingers leave {self.sheet_width()} um. Use fewer units "
                             f"per side or wider devices ({DENSITY_SOURCE})")
        self.gate_row = Strap(layer="Metal2", current=f"{self.gate_row_current()} mA", length="10 um")
        self.gate_exit = Strap(layer="Metal3", current=f"{gate} mA", length="10 um")
        via = CUT_RULES["Via2"]
        # On the 0.01 um grid, so that the centred Via2 array lands on the 5 nm grid and the two sides mirror
        exit_width = max(self.gate_exit.drawn_width, via["size"] + 2 * max(via["below"], via["above"], via["endcap"]))
        self.exit_width = snap(math.ceil(round(exit_width / 0.01, 6)) * 0.01)
        self.gate_row_height = self.row_height_for_cuts()
        self.out_row = Strap(layer="TopMetal2", current=f"{side} mA", length="10 um")
        self.out_stub = Strap(layer="TopMetal1", current=f"{side / count} mA", length="10 um")
        self.vss_strap = Strap(layer="TopMetal1", current=f"{2 * side} mA", length="10 um")
        self.size_node_bar()

        # every stack the layout draws, built now so that a unit too small for its wiring is refused here
        try:
            self.stacks = self.unit_stacks()
        except ParamError as error:
            raise ParamError(f"SwitchPair {self.name}: {self.switch.fingers} switch and {self.cascode.fingers} "
                             f"cascode fingers per unit give units {self.unit_width()} um wide, too narrow for "
                             f"their wiring. Use fewer units per side or wider devices. ({error})") from None

    def _unit_array(self, role, model, total, finger, length, down_lines, **gate):
        count = self.units_per_side
        fingers = total / count / finger
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
            raise ParamError(f"SwitchPair.{role}_width = {total} um: {count} units of {finger} um fingers "
                             "need a whole number of fingers per unit")
        per_unit = self.value("current", "mA") / count
        # the bars meet the Activ edges, so the lines are staggered and leave without a narrow exit
        return MosArray(name=f"{self.name}_{role}", model=model, finger_width=f"{finger} um",
                        length=f"{length} um", fingers=int(round(fingers)), current=f"{per_unit} mA",
                        line_ends="staggered", down_lines=down_lines, exit_length=f"{self.um('line_exit')} um",
                        **gate)

    # NETLIST

    def unit_nets(self, index):
        side = SIDES[self.pattern[index]]
        return dict(out=f"OUT{side}", gate=f"G{side}", node=f"X{index}")

    def devices(self):
        found = []
        for index in range(len(self.pattern)):
            nets = self.unit_nets(index)
            switch = self.switch.devices()[0]
            cascode = self.cascode.devices()[0]
            found.append(Device(f"S{index}", switch.model,
                                {"d": nets["node"], "g": nets["gate"], "s": "VSS", "b": "VSS"}, switch.params))
            found.append(Device(f"C{index}", cascode.model,
                                {"d": nets["out"], "g": "VCAS", "s": nets["node"], "b": "VSS"}, cascode.params))
        return found

    # CURRENT DENSITY

    def gate_row_current(self):
        """Largest current of a gate row segment, fed from its exit beside the axis."""
        count = len(self.pattern)
        per_unit = self.value("gate_current", "mA") / self.units_per_side
        worst = 0.0
        for letter, exit_side in (("A", -1), ("B", 1)):
            # an exit lies just left (A) or right (B) of the axis, so units split at the axis
            left = sum(per_unit for index in range(count // 2) if self.pattern[index] == letter)
            right = sum(per_unit for index in range(count // 2, count) if self.pattern[index] == letter)
            worst = max(worst, left, right)
        return worst

    def size_node_bar(self):
        """The switch node bar carries the difference of the drain and source currents beside each line."""
        sw, ca = self.switch, self.cascode
        core = self.core_width()
        sx = (core - sw.active_width()) / 2
        cx = (core - ca.active_width()) / 2
        points = [(sx + sw.line_x(i), self._line_share(sw, i)) for i in sw.drain_lines()]
        # the cascode is mirrored in y only, so its line positions stay
        points += [(cx + ca.line_x(i), -self._line_share(ca, i)) for i in ca.source_lines()]
        total, worst = 0.0, 0.0
        for _, current in sorted(points):
            total += current
            worst = max(worst, abs(total))
        self.node_bar_current = worst
        self.node_bar = max(self.NODE_BAR, Strap.needed_width("Metal2", worst))

    @staticmethod
    def _line_share(array, index):
        per_finger = array.value("current", "mA") / array.fingers
        inner = 0 < index < array.line_count() - 1
        return per_finger * (2 if inner else 1)

    def row_height_for_cuts(self):
        """Gate row height: what its current needs, or more where the cuts onto the row need it."""
        gate = self.value("gate_current", "mA")
        stacks = (("Metal1", "Metal2", self.sheet_width(), gate / self.units_per_side),
                  ("Metal2", "Metal3", self.exit_width, gate))
        height = self.gate_row.drawn_width
        while height <= SLIT_WIDTH:
            try:
                for bottom, top, width, current in stacks:
                    ViaStack(bottom=bottom, top=top, width=f"{snap(width)} um", height=f"{snap(height)} um",
                             current=f"{current} mA")
                return snap(height)
            except ParamError:
                height += 0.05
        raise ParamError(f"SwitchPair {self.name}: no gate row up to {SLIT_WIDTH:g} um holds the cuts for "
                         f"gate_current = {gate:g} mA")

    def unit_stacks(self):
        v = self.vertical()
        per_unit = self.value("current", "mA") / self.units_per_side
        gate = self.value("gate_current", "mA")

        def stack(bottom, top, width, low, high, current):
            return ViaStack(bottom=bottom, top=top, width=f"{snap(width)} um", height=f"{snap(high - low)} um",
                            current=f"{current} mA")

        return {
            # inset so that cut arrays of neighbouring units keep V2.b1 to V4.b1
            "source": stack("Metal2", "TopMetal1", self.unit_width() - 0.4, v["vss_bottom"], v["vss_top"], per_unit),
            "output_bar": stack("Metal2", "TopMetal1", self.stub_width(), v["out_bottom"], v["out_top"], per_unit),
            "output_row": stack("TopMetal1", "TopMetal2", self.stub_width(), *v["out_rows"]["OUTP"], per_unit),
            "gate_row": stack("Metal1", "Metal2", self.sheet_width(), *v["gate_rows"]["GP"],
                              gate / self.units_per_side),
            "gate_exit": stack("Metal2", "Metal3", self.exit_width, *v["gate_rows"]["GP"], gate),
            "vcas": stack("Metal1", "Metal3", self.unit_width() * len(self.pattern), *v["vcas_strap"],
                          self.value("cascode_gate_current", "mA")),
        }

    # FLOORPLAN

    def core_width(self):
        return max(self.switch.active_width(), self.cascode.active_width())

    def unit_width(self):
        return snap(self.core_width() + self.TAP + 2 * self.TAP_GAP)

    def sheet_width(self):
        return snap(self.unit_width() - self.TAP - 2 * self.SHEET_INSET)

    def stub_width(self):
        # TopMetal1 stubs of neighbouring units keep TM1.b between them
        return snap(self.unit_width() - METAL_RULES["TopMetal1"]["space"])

    def unit_x(self, index):
        return snap(index * self.unit_width())

    def vertical(self):
        """Y coordinates of the unit, with the switch Activ starting at 0."""
        sw, ca = self.switch, self.cascode
        v = {}
        v["switch_top"] = sw.um("finger_width")
        v["gate_bar"] = sw.gate_bar_box()[1:4:2]
        v["vss_top"] = 0.0
        v["vss_bottom"] = snap(-max(self.vss_strap.drawn_width, self.VSS_BAR))
        v["node_bottom"] = v["switch_top"]
        v["node_top"] = snap(v["node_bottom"] + self.node_bar)
        v["cascode_bottom"] = v["node_top"]
        v["cascode_top"] = snap(v["cascode_bottom"] + ca.um("finger_width"))
        bar = ca.gate_bar_box()
        v["vcas_bar"] = (snap(v["cascode_top"] - bar[3]), snap(v["cascode_top"] - bar[1]))
        v["out_bottom"] = v["cascode_top"]
        v["out_top"] = snap(v["out_bottom"] + self.OUT_BAR)
        v["vcas_strap"] = (snap(v["out_top"] + self.VCAS_GAP), snap(v["out_top"] + self.VCAS_GAP + self.vcas_height))
        row = max(self.out_row.drawn_width, self.OUT_ROW)
        # the rows lie over the devices, but the stubs down to them keep TM1.b from the source strap
        lowest = snap(v["vss_top"] + METAL_RULES["TopMetal1"]["space"])
        far_bottom = max(snap(v["out_top"] - 2 * row - self.OUT_ROW_GAP), lowest)
        far = (far_bottom, snap(far_bottom + row))
        near = (snap(far[1] + self.OUT_ROW_GAP), snap(far[1] + self.OUT_ROW_GAP + row))
        v["out_rows"] = {"OUTN": near, "OUTP": far}
        height = self.gate_row_height
        upper = (snap(v["vss_bottom"] - self.ROW_GAP - height), snap(v["vss_bottom"] - self.ROW_GAP))
        lower = (snap(upper[0] - self.ROW_GAP - height), snap(upper[0] - self.ROW_GAP))
        v["gate_rows"] = {"GN": upper, "GP": lower}
        v["bottom"] = lower[0]
        v["top"] = max(v["vcas_strap"][1], near[1])
        return v

    # LAYOUT

    def draw(self, layout, cell):
        array = layout.create_cell(f"{self.name}_array")
        self.draw_array(layout, array)
        v, total = self.geometry["v"], self.geometry["width"]
        margin = self.RING_MARGIN
        height = v["top"] - v["bottom"]
        # the end tap columns reach half a column past the array
        width = total + self.TAP
        nest = isolated_nest(f"{snap(width + 2 * margin)} um", f"{snap(height + 2 * margin)} um",
                             well_net="VSS", name=f"{self.name}_ring")
        nest.place(cell)
        dx, dy = snap(margin + self.TAP / 2), snap(margin - v["bottom"])
        cell.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(units(dx), units(dy)))))
        outer = nest.outer

        def y(value):
            return snap(value + dy)

        # source bar out to the p-well and substrate rings on both sides
        rect(cell, "Metal2", outer.left, y(v["vss_bottom"]), dx, y(v["vss_top"]))
        rect(cell, "Metal2", dx + total, y(v["vss_bottom"]), outer.right, y(v["vss_top"]))
        for ring, offset in (nest.rings[0], nest.rings[2]):
            tap = ring.tap_outer.moved(offset)
            ring_width = ring.um("ring_width")
            for x in (tap.left, tap.right - ring_width):
                ViaStack(bottom="Metal1", top="Metal2", width=f"{snap(ring_width)} um",
                         height=f"{snap(v['vss_top'] - v['vss_bottom'])} um",
                         current="0 mA").draw_at(cell, snap(x), y(v["vss_bottom"]))

        # VCAS strap on Metal2 and Metal3 out to both edges, over the rings
        low, high = v["vcas_strap"]
        for metal in ("Metal2", "Metal3"):
            rect(cell, metal, outer.left, y(low), dx, y(high))
            rect(cell, metal, dx + total, y(low), outer.right, y(high))
        for x in (outer.left, outer.right - 1.0):
            for metal in ("Metal2", "Metal3"):
                self.add_pin(cell, "VCAS", metal, db.DBox(x, y(low), x + 1.0, y(high)).to_itype(0.001), "INPUT")

        # gate exits on Metal3 to the bottom edge, mirror images about the axis
        axis = dx + total / 2
        exit_width = self.exit_width
        top = y(v["gate_rows"]["GN"][1])
        for net, x1 in (("GP", axis - self.EXIT_GAP / 2 - exit_width), ("GN", axis + self.EXIT_GAP / 2)):
            x1, x2 = snap(x1), snap(x1 + exit_width)
            low, high = v["gate_rows"][net]
            # both exits reach the upper row, so they have one length and cross the other row once
            rect(cell, "Metal3", x1, outer.bottom, x2, top)
            self.stacks["gate_exit"].draw_at(cell, x1, y(low))
            self.add_pin(cell, net, "Metal3", db.DBox(x1, outer.bottom, x2, outer.bottom + 1.0).to_itype(0.001),
                         "INPUT")

        # the gate rows are labelled, so that the symmetry check can pair them
        for net, (low, high) in v["gate_rows"].items():
            centre = db.DPoint(axis, y((low + high) / 2)).to_itype(0.001)
            cell.shapes(layer(layout, "Metal2", TEXT_DATATYPE)).insert(db.Text(net, db.Trans(centre.to_v())))

        # output rows reach both side edges
        for net, (low, high) in v["out_rows"].items():
            shape = db.DBox(outer.left, y(low), outer.right, y(high))
            rect(cell, "TopMetal2", shape.left, shape.bottom, shape.right, shape.top)
            self.add_pin(cell, net, "TopMetal2", shape.to_itype(0.001))

        # supply pins
        self.add_pin(cell, "VSS", "TopMetal1",
                     db.DBox(dx, y(v["vss_bottom"]), dx + total, y(v["vss_top"])).to_itype(0.001), use="GROUND")
        isolation, iso_origin = nest.rings[1]
        tap = isolation.tap_outer.moved(iso_origin)
        ring = isolation.um("ring_width") - 2 * NWELL_TIE_ENCLOSURE
        middle = snap((tap.bottom + tap.top) / 2)
        self.add_pin(cell, "VDDD", "Metal1",
                     db.DBox(tap.left, middle - 1.0, tap.left + ring, middle + 1.0).to_itype(0.001), use="POWER")

        # move the cell to the origin for LEF
        shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
        cell.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)

    def draw_array(self, layout, cell):
        v = self.vertical()
        width = self.unit_width()
        total = snap(width * len(self.pattern))
        self.geometry = {"v": v, "width": total}
        unit = layout.create_cell(f"{self.name}_unit")
        self.draw_unit(layout, unit, v)

        # side B units are mirror images of side A units
        for index, letter in enumerate(self.pattern):
            left = self.unit_x(index)
            if letter == "A":
                trans = db.Trans(db.Vector(units(left), 0))
            else:
                trans = db.Trans(db.Trans.M90, db.Vector(units(left + width), 0))
            cell.insert(db.CellInstArray(unit.cell_index(), trans))
            self.draw_unit_links(cell, letter, left, v)

        # p-well tap columns on every unit boundary
        for index in range(len(self.pattern) + 1):
            centre = self.unit_x(index)
            self.draw_tap_column(cell, snap(centre - self.TAP / 2), snap(centre + self.TAP / 2), v)

        # shared bars and rows
        rect(cell, "Metal1", 0, v["vcas_bar"][0], total, v["vcas_bar"][1])
        self.stacks["vcas"].draw_at(cell, 0, v["vcas_strap"][0])
        for metal in ("Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
            rect(cell, metal, 0, v["vss_bottom"], total, v["vss_top"])
        for low, high in v["gate_rows"].values():
            rect(cell, "Metal2", 0, low, total, high)

    def draw_unit(self, layout, cell, v):
        sw, ca = self.switch, self.cascode
        width = self.unit_width()
        sx = snap((width - sw.active_width()) / 2)
        cx = snap((width - ca.active_width()) / 2)
        cell.insert(db.CellInstArray(sw.layout(layout).cell_index(), db.Trans(db.Vector(units(sx), 0))))
        # the cascode is mirrored so that its gate bar lies above it
        cell.insert(db.CellInstArray(ca.layout(layout).cell_index(),
                                     db.Trans(db.Trans.M0, db.Vector(units(cx), units(v["cascode_top"])))))

        # switch node bar and output bar over the line ends
        lines = [sx + sw.line_x(i) for i in sw.drain_lines()] + [cx + ca.line_x(i) for i in ca.source_lines()]
        half = max(sw.exit_width(), ca.exit_width()) / 2
        rect(cell, "Metal2", snap(min(lines) - half), v["node_bottom"], snap(max(lines) + half), v["node_top"])
        self.stacks["output_bar"].draw_at(cell, snap((width - self.stub_width()) / 2), v["out_bottom"])

        # gate sheet from the gate bar down over both gate rows
        left = snap(self.TAP / 2 + self.SHEET_INSET)
        rect(cell, "Metal1", left, v["gate_rows"]["GP"][0], snap(left + self.sheet_width()), v["gate_bar"][1])

    def draw_unit_links(self, cell, letter, left, v):
        """The shapes that tie one unit to its side: source stack, output stub and the vias to its rows."""
        width = self.unit_width()
        side = SIDES[letter]

        self.stacks["source"].draw_at(cell, snap(left + 0.2), v["vss_bottom"])

        # output stub down over both rows, with TopVia2 on the row of its side
        stub = self.stub_width()
        x1 = snap(left + (width - stub) / 2)
        rows = v["out_rows"]
        rect(cell, "TopMetal1", x1, rows["OUTP"][0], snap(x1 + stub), v["top"])
        self.stacks["output_row"].draw_at(cell, x1, rows[f"OUT{side}"][0])

        # gate sheet to the row of its side
        sheet_left = snap(left + self.TAP / 2 + self.SHEET_INSET)
        self.stacks["gate_row"].draw_at(cell, sheet_left, v["gate_rows"][f"G{side}"][0])

    def draw_tap_column(self, cell, x1, x2, v):
        """A p-well tap column from the source bar to the top of the cascode, tied to the bar on Metal2."""
        bottom, top = 0.0, v["cascode_top"]
        enclosure = PSD_ENCLOSURE
        rect(cell, "Activ", x1, bottom, x2, top)
        rect(cell, "pSD", snap(x1 - enclosure), snap(bottom - enclosure), snap(x2 + enclosure), snap(top + enclosure))
        rect(cell, "Metal1", x1, bottom, x2, top)
        middle = (x1 + x2) / 2
        for cut, low, high, pitch in (("Cont", bottom, top, self.TAP_CONTACT_PITCH),
                                      ("Via1", bottom, bottom + self.TAP_TIE, self.TAP_VIA_PITCH)):
            size = CUT_RULES[cut]["size"]
            y = low + self.TAP_CUT_END
            while y + size <= high - self.TAP_CUT_END + 1e-9:
                rect(cell, cut, snap(middle - size / 2), snap(y), snap(middle + size / 2), snap(y + size))
                y += pitch
        half = self.TAP_TIE_WIDTH / 2
        rect(cell, "Metal2", snap(middle - half), v["vss_top"] - 0.2, snap(middle + half), snap(bottom + self.TAP_TIE))
