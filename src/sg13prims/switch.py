import klayout.db as db

from .mos import MosArray
from .primitive import Device, Primitive, rect, units
from .quantities import Param, ParamError
from .strap import DENSITY_SOURCE, Strap, ViaStack, _snap

SIDES = {"A": "P", "B": "N"}


class SwitchPair(Primitive):
    """Differential switch and cascode, each side split into units placed A B B A."""

    ports = ("OUTP", "OUTN", "GP", "GN", "VCAS", "VSS", "VDDD")

    switch_width = Param("um", min=10, max=4000, grid=0.01)
    cascode_width = Param("um", min=10, max=4000, grid=0.01)
    switch_finger = Param("um", min=0.3, max=20, grid=0.01, default="10 um",
                          source="IHP PCell traps: contacts need 0.3 um or more on the 10 nm grid")
    cascode_finger = Param("um", min=0.3, max=20, grid=0.01, default="10 um",
                           source="IHP PCell traps: contacts need 0.3 um or more on the 10 nm grid")
    switch_length = Param("um", min=0.13, max=1, grid=0.01, default="0.13 um",
                          source="SG13G2 Layout Rules, section 5.8 GatPoly (Gat.a1)")
    cascode_length = Param("um", min=0.45, max=2, grid=0.01, default="0.45 um",
                           source="SG13G2 Layout Rules, section 5.8 GatPoly (Gat.a3)")
    units_per_side = Param(None, min=1, max=8, default=2)
    current = Param("mA", min=0.1, max=200, default="30 mA", source=DENSITY_SOURCE)  # RMS per side
    gate_current = Param("mA", min=0, max=100, default="13 mA", source=DENSITY_SOURCE)  # RMS per side
    cascode_gate_current = Param("mA", min=0, max=20, default="1 mA", source=DENSITY_SOURCE)

    # SPACINGS (um)
    LINE_GAP = 0.5      # line end to a bar of another net
    BAR_GAP = 0.6       # Metal1 bar to a Metal2 bar above or below
    STUB_EDGE = 0.3     # unit edge to its gate stub
    STUB_TAP = 0.4      # gate stub to the p-well tap column
    TAP = 0.36          # p-well tap column, Activ and Metal1
    TAP_GAP = 0.7       # tap Activ to device Activ, TGO.b beyond the thick oxide
    SWITCH_NODE_BAR = 1.0
    OUT_BAR = 3.0       # two rows of TopVia1
    OUT_BUS = 5.0       # two rows of TopVia2 where a stub meets its bus
    OUT_STUB = 16.0
    VSS_BAR = 6.0       # the source strap runs to one pin, so it is wider than its current needs
    BUS_GAP = 1.0

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        count = self.units_per_side
        self.pattern = "".join("ABBA"[i % 4] for i in range(2 * count)) if count % 2 == 0 else "AB" * count
        self.switch = self._unit_array("switch", "sg13_lv_nmos", self.um("switch_width"), self.um("switch_finger"),
                                       self.um("switch_length"), "gate_current")
        self.cascode = self._unit_array("cascode", "sg13_hv_nmos", self.um("cascode_width"),
                                        self.um("cascode_finger"), self.um("cascode_length"), "cascode_gate_current")
        per_unit = self.value("gate_current", "mA") / count
        self.stub_width = Strap.needed_width("Metal1", per_unit / 2)
        self.gate_bus = Strap(layer="Metal2", current=f"{self.value('gate_current', 'mA')} mA", length="10 um")
        self.gate_exit = Strap(layer="Metal3", current=f"{self.value('gate_current', 'mA')} mA", length="10 um")
        self.out_bus = Strap(layer="TopMetal2", current=f"{self.value('current', 'mA')} mA", length="10 um")
        self.out_stub = Strap(layer="TopMetal1", current=f"{self.value('current', 'mA') / count} mA", length="10 um")
        self.vss_strap = Strap(layer="TopMetal1", current=f"{2 * self.value('current', 'mA')} mA", length="10 um")

    def _unit_array(self, role, model, total, finger, length, gate_key):
        count = self.units_per_side
        fingers = total / count / finger
        if abs(fingers - round(fingers)) > 1e-6 or round(fingers) < 1:
            raise ParamError(f"SwitchPair.{role}_width = {total} um: {count} units of {finger} um fingers "
                             "need a whole number of fingers per unit")
        per_unit = self.value("current", "mA") / count
        gate = self.value(gate_key, "mA") / count
        bar = max(0.6, Strap.needed_width("Metal1", gate / 2))
        return MosArray(name=f"{self.name}_{role}", model=model, finger_width=f"{finger} um",
                        length=f"{length} um", fingers=int(round(fingers)), current=f"{per_unit} mA",
                        gate_bar=f"{bar} um", gate_current=f"{gate} mA")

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

    def side_devices(self, side):
        letter = {value: key for key, value in SIDES.items()}[side]
        return [device for device in self.devices()
                if self.pattern[int(device.name[1:])] == letter]

    # FLOORPLAN

    def core_width(self):
        return max(self.switch.active_width(), self.cascode.active_width())

    def unit_width(self):
        return _snap(self.core_width() + 2 * (self.STUB_EDGE + self.stub_width + self.STUB_TAP + self.TAP
                                              + self.TAP_GAP))

    def stubs(self, left):
        """Left and right gate stub of the unit starting at `left`."""
        width = self.unit_width()
        first = (left + self.STUB_EDGE, left + self.STUB_EDGE + self.stub_width)
        second = (left + width - self.STUB_EDGE - self.stub_width, left + width - self.STUB_EDGE)
        return [(_snap(a), _snap(b)) for a, b in (first, second)]

    def taps(self, left):
        """Left and right p-well tap column of the unit starting at `left`."""
        width = self.unit_width()
        inset = self.STUB_EDGE + self.stub_width + self.STUB_TAP
        first = (left + inset, left + inset + self.TAP)
        second = (left + width - inset - self.TAP, left + width - inset)
        return [(_snap(a), _snap(b)) for a, b in (first, second)]

    def vertical(self):
        """Y coordinates of the unit, with the switch Activ starting at 0."""
        sw = self.switch
        ca = self.cascode
        v = {}
        v["switch_top"] = sw.um("finger_width")
        v["gate_bar"] = sw.gate_bar_box()[1:4:2]
        v["vss_top"] = _snap(v["gate_bar"][0] - self.BAR_GAP)
        v["vss_bottom"] = _snap(v["vss_top"] - max(self.vss_strap.drawn_width, self.VSS_BAR))
        v["node_bottom"] = _snap(v["switch_top"] + self.LINE_GAP)
        v["node_top"] = _snap(v["node_bottom"] + self.SWITCH_NODE_BAR)
        v["cascode_bottom"] = _snap(v["node_top"] + self.LINE_GAP)
        v["cascode_top"] = _snap(v["cascode_bottom"] + ca.um("finger_width"))
        bar = ca.gate_bar_box()
        v["vcas_bar"] = (_snap(v["cascode_top"] - bar[3]), _snap(v["cascode_top"] - bar[1]))
        v["out_bottom"] = _snap(v["vcas_bar"][1] + self.BAR_GAP)
        v["out_top"] = _snap(v["out_bottom"] + self.OUT_BAR)
        gate_height = self.gate_bus.drawn_width
        v["gate_buses"] = []
        top = _snap(v["vss_bottom"] - self.BUS_GAP)
        for _ in range(2):
            v["gate_buses"].append((_snap(top - gate_height), top))
            top = _snap(top - gate_height - self.BUS_GAP)
        v["bottom"] = v["gate_buses"][-1][0]
        return v

    def unit_x(self, index):
        return _snap(index * self.unit_width())

    # LAYOUT

    RING_MARGIN = 1.0

    def draw(self, layout, cell):
        from .rings import isolated_nest

        array = layout.create_cell(f"{self.name}_array")
        self.draw_core(layout, array)
        v, total = self.geometry["v"], self.geometry["width"]
        margin = self.RING_MARGIN
        height = v["out_top"] - v["bottom"]
        nest = isolated_nest(f"{_snap(total + 2 * margin)} um", f"{_snap(height + 2 * margin)} um",
                             well_net="VSS", name=f"{self.name}_ring")
        nest.place(cell)
        dx, dy = margin, _snap(margin - v["bottom"])
        cell.insert(db.CellInstArray(array.cell_index(), db.Trans(db.Vector(units(dx), units(dy)))))
        outer = nest.outer
        isolation, iso_origin = nest.rings[1]

        def y(value):
            return _snap(value + dy)

        # source bar out to both p-well and substrate rings
        for side in (-1, 1):
            if side < 0:
                x1, x2 = outer.left, dx
            else:
                x1, x2 = dx + total, outer.right
            rect(cell, "Metal2", x1, y(v["vss_bottom"]), x2, y(v["vss_top"]))
        for ring, offset in (nest.rings[0], nest.rings[2]):
            tap = ring.tap_outer.moved(offset)
            width = ring.um("ring_width")
            for x in (tap.left, tap.right - width):
                ViaStack(bottom="Metal1", top="Metal2", width=f"{_snap(width)} um",
                         height=f"{_snap(v['vss_top'] - v['vss_bottom'])} um").draw_at(cell, _snap(x),
                                                                                      y(v["vss_bottom"]))

        # cascode gate out on Metal2 to the left edge
        low, high = v["vcas_bar"]
        ViaStack(bottom="Metal1", top="Metal2", width="1.0 um",
                 height=f"{_snap(high - low)} um").draw_at(cell, dx, y(low))
        rect(cell, "Metal2", outer.left, y(low), dx + 1.0, y(high))
        self.add_pin(cell, "VCAS", "Metal2", db.DBox(outer.left, y(low), outer.left + 1.0, y(high)).to_itype(0.001),
                     "INPUT")

        # gate exits on Metal3 to the bottom edge
        exit_width = self.gate_exit.drawn_width
        middle = dx + total / 2
        for net, bus, centre in (("GP", v["gate_buses"][1], middle - exit_width), ("GN", v["gate_buses"][0],
                                                                                   middle + exit_width)):
            x1, x2 = _snap(centre - exit_width / 2), _snap(centre + exit_width / 2)
            # both exits reach the upper bus, so they have one length and cross the other bus once
            rect(cell, "Metal3", x1, outer.bottom, x2, y(v["gate_buses"][0][1]))
            ViaStack(bottom="Metal2", top="Metal3", width=f"{_snap(x2 - x1)} um",
                     height=f"{_snap(bus[1] - bus[0])} um").draw_at(cell, x1, y(bus[0]))
            self.add_pin(cell, net, "Metal3", db.DBox(x1, outer.bottom, x2, outer.bottom + 1.0).to_itype(0.001),
                         "INPUT")

        # supply and output pins
        strap = self.geometry["vss_strap"]
        self.add_pin(cell, "VSS", "TopMetal1",
                     db.DBox(dx + strap[0], y(strap[1]), dx + strap[2], y(strap[3])).to_itype(0.001), use="GROUND")
        for net, (low, high) in self.geometry["out_buses"].items():
            self.add_pin(cell, net, "TopMetal2", db.DBox(dx, y(low), dx + total, y(high)).to_itype(0.001))
        tap = isolation.tap_outer.moved(iso_origin)
        ring = isolation.um("ring_width") - 2 * 0.24
        self.add_pin(cell, "VDDD", "Metal1",
                     db.DBox(tap.left, tap.bottom + 2.0, tap.left + ring, tap.bottom + 4.0).to_itype(0.001),
                     use="POWER")

        # move the cell to the origin for LEF
        shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
        cell.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)

    def draw_core(self, layout, cell):
        v = self.vertical()
        switch_cell = self.switch.layout(layout)
        cascode_cell = self.cascode.layout(layout)
        width = self.unit_width()
        total = width * len(self.pattern)
        self.geometry = {"v": v, "width": total}

        for index, letter in enumerate(self.pattern):
            left = self.unit_x(index)
            sx = _snap(left + (width - self.switch.active_width()) / 2)
            cx = _snap(left + (width - self.cascode.active_width()) / 2)
            cell.insert(db.CellInstArray(switch_cell.cell_index(), db.Trans(db.Vector(units(sx), 0))))
            # the cascode is mirrored so that its gate bar lies above it
            cell.insert(db.CellInstArray(cascode_cell.cell_index(),
                                         db.Trans(db.Trans.M0, db.Vector(units(cx), units(v["cascode_top"])))))
            self.draw_unit_wiring(cell, index, left, sx, cx, v)

        # shared bars
        rect(cell, "Metal2", 0, v["vss_bottom"], total, v["vss_top"])
        rect(cell, "Metal1", 0, v["vcas_bar"][0], total, v["vcas_bar"][1])
        for low, high in v["gate_buses"]:
            rect(cell, "Metal2", 0, low, total, high)

        # source strap on TopMetal1
        # the stacks are inset so that cut arrays of neighbouring units keep V2.b1 to V4.b1
        for metal in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
            rect(cell, metal, 0, v["vss_bottom"], total, v["vss_top"])
        for index in range(len(self.pattern)):
            left = self.unit_x(index) + 0.2
            ViaStack(bottom="Metal2", top="TopMetal1", width=f"{_snap(width - 0.4)} um",
                     height=f"{_snap(v['vss_top'] - v['vss_bottom'])} um").draw_at(cell, left, v["vss_bottom"])
        self.geometry["vss_strap"] = (0, v["vss_bottom"], total, v["vss_top"])

        # output buses on TopMetal2, A units to OUTP
        bus = max(self.out_bus.drawn_width, self.OUT_BUS)
        near = (_snap(v["out_top"] + 2.5), _snap(v["out_top"] + 2.5 + bus))
        far = (_snap(near[1] + 2.5), _snap(near[1] + 2.5 + bus))
        rect(cell, "TopMetal2", 0, near[0], total, near[1])
        rect(cell, "TopMetal2", 0, far[0], total, far[1])
        self.geometry["out_buses"] = {"OUTN": near, "OUTP": far}
        # TopVia2 is 1.1 ohm a cut, so the stubs are wide to keep the drain strap near its budget
        stub = max(self.out_stub.drawn_width, min(self.OUT_STUB, _snap(width - 2 * 1.64 - 2.0)))
        for index, letter in enumerate(self.pattern):
            centre = self.unit_x(index) + width / 2
            target = far if letter == "A" else near
            x1, x2 = _snap(centre - stub / 2), _snap(centre + stub / 2)
            # every stub rises to the far bus, so both sides have one stub length and one bus crossing
            rect(cell, "TopMetal1", x1, v["out_bottom"], x2, far[1])
            ViaStack(bottom="TopMetal1", top="TopMetal2", width=f"{_snap(x2 - x1)} um",
                     height=f"{_snap(target[1] - target[0])} um",
                     current=f"{self.value('current', 'mA') / self.units_per_side} mA").draw_at(cell, x1, target[0])

    def draw_unit_wiring(self, cell, index, left, sx, cx, v):
        sw, ca = self.switch, self.cascode
        width = self.unit_width()
        m2_switch = sw.line_widths()["Metal2"] / 2
        m2_cascode = ca.line_widths()["Metal2"] / 2

        # switch lines
        for line in sw.source_lines():
            x = sx + sw.line_x(line)
            rect(cell, "Metal2", _snap(x - m2_switch), v["vss_top"] - 0.2, _snap(x + m2_switch), 0)
        for line in sw.drain_lines():
            x = sx + sw.line_x(line)
            rect(cell, "Metal2", _snap(x - m2_switch), v["switch_top"], _snap(x + m2_switch), v["node_bottom"] + 0.2)

        # cascode lines
        for line in ca.source_lines():
            x = cx + ca.line_x(line)
            rect(cell, "Metal2", _snap(x - m2_cascode), v["node_top"] - 0.2, _snap(x + m2_cascode),
                 v["cascode_top"] - 0.0)
        for line in ca.drain_lines():
            x = cx + ca.line_x(line)
            rect(cell, "Metal2", _snap(x - m2_cascode), v["cascode_bottom"], _snap(x + m2_cascode),
                 v["out_bottom"] + 0.2)

        # switch node bar
        lines = [sx + sw.line_x(i) for i in sw.drain_lines()] + [cx + ca.line_x(i) for i in ca.source_lines()]
        rect(cell, "Metal2", _snap(min(lines) - 0.3), v["node_bottom"], _snap(max(lines) + 0.3), v["node_top"])

        # output bar
        drains = [cx + ca.line_x(i) for i in ca.drain_lines()]
        out_left, out_right = _snap(min(drains) - 0.3), _snap(max(drains) + 0.3)
        rect(cell, "Metal2", out_left, v["out_bottom"], out_right, v["out_top"])
        ViaStack(bottom="Metal2", top="TopMetal1", width=f"{_snap(out_right - out_left)} um",
                 height=f"{_snap(v['out_top'] - v['out_bottom'])} um",
                 current=f"{self.value('current', 'mA') / self.units_per_side} mA").draw_at(cell, out_left, v["out_bottom"])

        # gate bar out to both stubs
        bar = sw.gate_bar_box()
        stub_left, stub_right = self.stubs(left)
        rect(cell, "Metal1", stub_left[0], bar[1], stub_right[1], bar[3])
        bus = v["gate_buses"][0 if self.pattern[index] == "B" else 1]
        for x1, x2 in (stub_left, stub_right):
            rect(cell, "Metal1", x1, v["gate_buses"][1][0], x2, bar[3])  # one length on both sides
            ViaStack(bottom="Metal1", top="Metal2", width=f"{_snap(x2 - x1)} um",
                     height=f"{_snap(bus[1] - bus[0])} um").draw_at(cell, x1, bus[0])

        # p-well tap columns, tied down to the source bar on Metal2 across the gate bar
        for x1, x2 in self.taps(left):
            self.draw_tap_column(cell, x1, x2, 0, v["cascode_top"], v["vss_top"])

    def draw_tap_column(self, cell, x1, x2, bottom, top, vss_top):
        rect(cell, "Activ", x1, bottom, x2, top)
        rect(cell, "pSD", _snap(x1 - 0.03), _snap(bottom - 0.03), _snap(x2 + 0.03), _snap(top + 0.03))
        rect(cell, "Metal1", x1, bottom, x2, top)
        middle = (x1 + x2) / 2
        y = bottom + 0.1
        while y + 0.16 <= top - 0.1 + 1e-9:
            rect(cell, "Cont", _snap(middle - 0.08), _snap(y), _snap(middle + 0.08), _snap(y + 0.16))
            y += 0.5
        m2 = (_snap(middle - 0.15), _snap(middle + 0.15))
        rect(cell, "Metal2", m2[0], vss_top - 0.2, m2[1], _snap(bottom + 3.0))
        y = bottom + 0.1
        while y + 0.19 <= bottom + 2.9 + 1e-9:
            rect(cell, "Via1", _snap(middle - 0.095), _snap(y), _snap(middle + 0.095), _snap(y + 0.19))
            y += 0.45
