import klayout.db as db

from .kit import TEXT_DATATYPE, layer, pcell
from .mos import MosArray
from .primitive import Device, Primitive, box, rect
from .quantities import Param, ParamError
from .rings import GuardRing, isolated_nest
from .strap import ViaStack, _snap

RPPD_SOURCE = "SG13G2 Process Specification, section 2.8 Rppd; rppd PCell bounds of the kit (w, l, b, ps)"
RPPD_RULES = "SG13G2 Layout Rules, section 5.13 Rppd (Rppd.a)"
MIM_SOURCE = "SG13G2 Process Specification, section 2.12 MIM Capacitor; SG13G2 Layout Rules, MIM.a and MIM.g; cmim PCell bounds"
SOA_SOURCE = "SOA parameters of the kit's PSP models (VDB_MAX 1.6 V)"
MIM_AREA_MAX = 5625.0  # um2 per device, MIM.g
MIM_DENSITY = 1.5      # fF/um2, cmim_caspec of the kit
MIM_PERIMETER = 0.04   # fF/um, CJSW of cmim_core
MIM_PLATE = 0.6        # Metal5 plate beyond the MIM edge, Mim_c
MIM_GAP = 2.0          # MIM to MIM, so that the TopMetal1 plates keep TM1.b
TRACK = 1.0            # Metal4 routing track width
TRACK_PITCH = 2.2
EXIT = 0.8             # Metal3 exit width
NEST_GAP = 2.0         # between the substrate rings of two nests, for NBL.c between rings on two supplies


class CascodeBias(Primitive):
    """VCAS from an rppd current into a diode stack with a peaking resistor, decoupled by cap_cmim."""

    ports = ("VCAS", "VDDH", "VDDD", "VSS")

    target = Param("V", min=1.5, max=2.1,
                   source="VCAS window of the design review (R1, L2): the switch node follows VCAS one for one")

    resistor_width = Param("um", min=0.5, max=10, grid=0.01, source=RPPD_RULES)
    resistor_length = Param("um", min=0.5, max=1000, grid=0.01, source=RPPD_SOURCE)
    resistor_bends = Param(None, min=0, max=100, source=RPPD_SOURCE)
    resistor_space = Param("um", min=0.18, max=9.99, grid=0.01, default="0.18 um", source=RPPD_SOURCE)
    peaking_width = Param("um", min=0.5, max=10, grid=0.01, source=RPPD_RULES)
    peaking_length = Param("um", min=0.5, max=1000, grid=0.01, source=RPPD_SOURCE)
    peaking_bends = Param(None, min=0, max=100, source=RPPD_SOURCE)
    peaking_space = Param("um", min=0.18, max=9.99, grid=0.01, default="0.18 um", source=RPPD_SOURCE)

    # M1 and M2, then M3 and M4 from the top of the stack down
    upper_model = Param(None, choices={"sg13_hv_nmos", "sg13_lv_nmos"}, source="SG13G2 device list")
    upper_width = Param("um", min=1, max=400, grid=0.01)
    upper_length = Param("um", min=0.13, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly")
    upper_fingers = Param(None, min=1, max=40)
    lower_model = Param(None, choices={"sg13_hv_nmos", "sg13_lv_nmos"}, source="SG13G2 device list")
    lower_width = Param("um", min=1, max=400, grid=0.01)
    lower_length = Param("um", min=0.13, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly")
    lower_fingers = Param(None, min=1, max=40)
    lower_count = Param(None, min=1, max=2, default=1)
    wells = Param(None, choices={"own"}, default="own", source=SOA_SOURCE)  # each device on its own source

    cap_width = Param("um", min=1.14, max=1000, grid=0.01, source=MIM_SOURCE)
    cap_length = Param("um", min=1.14, max=1000, grid=0.01, source=MIM_SOURCE)
    cap_count = Param(None, min=1, max=8, source=MIM_SOURCE)

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        for prefix in ("resistor", "peaking"):
            bends, space = getattr(self, f"{prefix}_bends"), self.um(f"{prefix}_space")
            if bends % 2 == 0 and bends > 0 and space >= 0.4 - 1e-9:
                raise ParamError(f"CascodeBias.{prefix}_bends = {bends}: an even b with ps of 0.4 um or more "
                                 "draws a broken rppd (IHP PCell traps)")
        area = self.um("cap_width") * self.um("cap_length")
        if area > MIM_AREA_MAX + 1e-9:
            raise ParamError(f"CascodeBias.cap_width = {self.um('cap_width')} um: {area:.0f} um2 per MIM is above "
                             f"the limit {MIM_AREA_MAX:.0f} um2 ({MIM_SOURCE})")
        self.arrays = []
        for index, (model, width, length, fingers) in enumerate(self.stack()):
            finger = _snap(width / fingers, 0.01)
            if abs(finger * fingers - width) > 1e-6:
                raise ParamError(f"CascodeBias: M{index + 1} of {width} um does not split into {fingers} fingers "
                                 "on the 10 nm grid")
            self.arrays.append(MosArray(name=f"{self.name}_m{index + 1}", model=model, finger_width=f"{finger} um",
                                        length=f"{length} um", fingers=fingers))

    # STACK

    def stack(self):
        upper = (self.upper_model, self.um("upper_width"), self.um("upper_length"), self.upper_fingers)
        lower = (self.lower_model, self.um("lower_width"), self.um("lower_length"), self.lower_fingers)
        return [upper, upper] + [lower] * self.lower_count

    def nodes(self):
        """Stack nodes from X1 (gate of M1) down, without VSS."""
        return [f"X{index + 1}" for index in range(len(self.stack()))]

    def device_nets(self):
        """Drain, gate, source and bulk of M1 and the diodes under it."""
        below = self.nodes()[1:] + ["VSS"]
        nets = [("VCAS", "X1", below[0], below[0])]
        for index in range(1, len(self.stack())):
            nets.append((below[index - 1], below[index - 1], below[index], below[index]))
        return nets

    def capacitance_pf(self):
        width, length = self.um("cap_width"), self.um("cap_length")
        return self.cap_count * (MIM_DENSITY * width * length + MIM_PERIMETER * 2 * (width + length)) * 1e-3

    def rppd(self, prefix):
        return {"w": f"{self.um(prefix + '_width'):g}u", "l": f"{self.um(prefix + '_length'):g}u",
                "b": getattr(self, f"{prefix}_bends"), "ps": f"{self.um(prefix + '_space'):g}u"}

    # NETLIST

    def devices(self):
        found = [Device("R1", "rppd", {"1": "VDDH", "2": "X1", "bn": "VSS"}, self.rppd("resistor")),
                 Device("R2", "rppd", {"1": "X1", "2": "VCAS", "bn": "VSS"}, self.rppd("peaking"))]
        for index, (array, nets) in enumerate(zip(self.arrays, self.device_nets())):
            params = array.devices()[0].params
            found.append(Device(f"M{index + 1}", array.model, dict(zip("dgsb", nets)), params))
        size = {"w": f"{self.um('cap_width'):g}u", "l": f"{self.um('cap_length'):g}u"}
        for index in range(self.cap_count):
            found.append(Device(f"C{index + 1}", "cap_cmim", {"PLUS": "VCAS", "MINUS": "VSS"}, dict(size)))
        return found

    # LAYOUT

    def draw(self, layout, cell):
        self.exits = []   # (net, x1, x2, y bottom) of each Metal3 exit
        x = 0.0
        nests = []
        for index, (array, nets) in enumerate(zip(self.arrays, self.device_nets())):
            bounds = self.draw_nest(layout, cell, index, array, nets, x)
            nests.append(bounds)
            x = bounds.right + NEST_GAP
        block = self.draw_resistors(layout, cell, x)
        inside = db.DBox(nests[0].left, min(b.bottom for b in nests + [block]), block.right,
                         max(b.top for b in nests + [block]))
        outer = GuardRing(name=f"{self.name}_sub", kind="ptap", inner_width=f"{_snap(inside.width() + 2.0)} um",
                          inner_height=f"{_snap(inside.height() + 2.0)} um", ring_width="0.3 um", net="VSS")
        origin = db.DVector(inside.left - 1.0, inside.bottom - 1.0)
        cell.insert(db.DCellInstArray(outer.layout(layout).cell_index(), db.DTrans(origin)))
        tap = outer.tap_outer.moved(origin)
        self.ring_exit(cell, "VSS", tap.left + 0.5, tap.top - 0.3, 0.3)
        self.draw_channel(layout, cell, tap.top + 2.0, tap.left, tap.right)

        # move the cell to the origin for LEF
        shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
        cell.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)

    def ring_exit(self, cell, net, x, y, height):
        """Metal1 of a ring up to a Metal3 exit at (x, y), the bottom of a ring side `height` tall."""
        ViaStack(bottom="Metal1", top="Metal3", width=f"{EXIT} um", height=f"{_snap(height)} um").draw_at(
            cell, _snap(x), _snap(y))
        self.exits.append((net, _snap(x), _snap(x + EXIT), _snap(y)))

    def draw_nest(self, layout, cell, index, array, nets, left):
        """One device in its own isolated p-well tied to its source; returns the nest's outer box."""
        drain, gate, source, bulk = nets
        device = array.layout(layout)
        active, finger = array.active_width(), array.um("finger_width")
        opening = db.DBox(-1.2, -3.4, active + 3.0, finger + 2.6)
        nest = isolated_nest(f"{_snap(opening.width())} um", f"{_snap(opening.height())} um", well_net=bulk,
                             name=f"{self.name}_n{index + 1}")
        shift = db.DVector(left - nest.outer.left - opening.left, 1.0 - nest.outer.bottom - opening.bottom)
        origin = db.DVector(opening.left, opening.bottom) + shift
        for ring, offset in nest.rings:
            cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin + offset)))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(shift)))
        dx, dy = shift.x, shift.y

        def r(layer_name, x1, y1, x2, y2):
            rect(cell, layer_name, _snap(x1 + dx), _snap(y1 + dy), _snap(x2 + dx), _snap(y2 + dy))

        def stack(bottom, top, x1, y1, x2, y2):
            ViaStack(bottom=bottom, top=top, width=f"{_snap(x2 - x1)} um", height=f"{_snap(y2 - y1)} um").draw_at(
                cell, _snap(x1 + dx), _snap(y1 + dy))

        m2 = array.line_widths()["Metal2"] / 2
        drains = [array.line_x(line) for line in array.drain_lines()]
        sources = [array.line_x(line) for line in array.source_lines()]
        drain_bar = (finger + 0.6, finger + 1.6)
        source_bar = (-2.45, -1.45)
        well = nest.rings[2][0]
        ring_left = well.tap_outer.left + opening.left

        # drain lines up to the drain bar, source lines down across the gate bar to the source bar
        for x in drains:
            r("Metal2", x - m2, finger - 0.2, x + m2, drain_bar[0] + 0.2)
        for x in sources:
            r("Metal2", x - m2, source_bar[1] - 0.2, x + m2, 0.2)
        r("Metal2", min(drains) - m2, drain_bar[0], max(drains) + m2, drain_bar[1])
        r("Metal2", ring_left, source_bar[0], max(sources) + m2, source_bar[1])
        stack("Metal1", "Metal2", ring_left, source_bar[0], ring_left + well.um("ring_width"), source_bar[1])

        # gate bar out to the right
        x1, y1, x2, y2 = array.gate_bar_box()
        gate_x = (active + 0.9, active + 1.9)
        r("Metal1", x2 - 0.1, y1, gate_x[1], y2)
        if gate == drain:
            stack("Metal1", "Metal2", gate_x[0], y1, gate_x[1], y2)
            r("Metal2", gate_x[0], y1, gate_x[1], drain_bar[1])
            r("Metal2", max(drains) - m2, drain_bar[0], gate_x[1], drain_bar[1])
        else:
            stack("Metal1", "Metal3", gate_x[0], y1, gate_x[1], y2)
            self.exits.append((gate, _snap(gate_x[0] + dx), _snap(gate_x[1] + dx), _snap(y1 + dy)))

        # exits on Metal3
        middle = (min(drains) + max(drains)) / 2
        stack("Metal2", "Metal3", middle - EXIT / 2, drain_bar[0], middle + EXIT / 2, drain_bar[1])
        self.exits.append((drain, _snap(middle - EXIT / 2 + dx), _snap(middle + EXIT / 2 + dx),
                           _snap(drain_bar[0] + dy)))
        stack("Metal2", "Metal3", -1.0, source_bar[0], -1.0 + EXIT, source_bar[1])
        self.exits.append((source, _snap(-1.0 + dx), _snap(-1.0 + EXIT + dx), _snap(source_bar[0] + dy)))

        # ring exits: substrate at the left end, isolation at the right end of the top sides
        substrate, sub_offset = nest.rings[0]
        isolation, iso_offset = nest.rings[1]
        sub_tap = substrate.tap_outer.moved(origin + sub_offset)
        self.ring_exit(cell, "VSS", sub_tap.left + 0.5, sub_tap.top - substrate.um("ring_width"),
                       substrate.um("ring_width"))
        iso_tap = isolation.tap_outer.moved(origin + iso_offset)
        iso_width = isolation.um("ring_width") - 0.48
        self.ring_exit(cell, isolation.net, iso_tap.right - 0.5 - EXIT, iso_tap.top - iso_width, iso_width)
        return nest.outer.moved(origin)

    def draw_resistors(self, layout, cell, left):
        """R and Rp side by side in a substrate ptap ring; returns the ring's outer box."""
        cells = [pcell(layout, "rppd", **self.rppd(prefix)) for prefix in ("resistor", "peaking")]
        bounds = [resistor.dbbox() for resistor in cells]
        gap = 3.0
        width = sum(bound.width() for bound in bounds) + gap + 2 * 2.0
        height = max(bound.height() for bound in bounds) + 2 * 2.0
        ring = GuardRing(name=f"{self.name}_res", kind="ptap", inner_width=f"{_snap(width)} um",
                         inner_height=f"{_snap(height)} um", ring_width="0.3 um", net="VSS")
        origin = db.DVector(left - ring.outer.left, 1.0 - ring.outer.bottom)
        cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin)))
        x = origin.x + 2.0
        heads = []
        for resistor, bound in zip(cells, bounds):
            offset = db.DVector(_snap(x - bound.left), _snap(origin.y + 2.0 - bound.bottom))
            cell.insert(db.DCellInstArray(resistor.cell_index(), db.DTrans(offset)))
            metal = db.Region(resistor.begin_shapes_rec(layout.layer(8, 0))).merged()
            found = sorted((polygon.bbox().to_dtype(layout.dbu).moved(offset) for polygon in metal.each()),
                           key=lambda head: (head.bottom, head.left))
            if len(found) != 2:
                raise ParamError(f"CascodeBias: the rppd PCell drew {len(found)} Metal1 heads, not 2")
            heads.append(found)
            x += bound.width() + gap
        nets = [("VDDH", "X1"), ("X1", "VCAS")]
        for found, (first, second) in zip(heads, nets):
            for head, net in zip(found, (first, second)):
                ViaStack(bottom="Metal1", top="Metal3", width=f"{_snap(head.width())} um",
                         height=f"{_snap(head.height())} um").draw_at(cell, _snap(head.left), _snap(head.bottom))
                self.exits.append((net, _snap(head.left), _snap(head.right), _snap(head.bottom)))
        tap = ring.tap_outer.moved(origin)
        self.ring_exit(cell, "VSS", tap.left + 0.5, tap.top - 0.3, 0.3)
        return ring.outer.moved(origin)

    def draw_channel(self, layout, cell, bottom, left, right):
        """Metal4 tracks above the rings, the Metal3 exits up to them, and the decoupling over it all."""
        order = ["VSS", "VDDD", "VDDH"] + self.nodes() + ["VCAS"]
        tracks = {net: _snap(bottom + index * TRACK_PITCH) for index, net in enumerate(order)}
        start = _snap(left - 12.0)
        for net, y in tracks.items():
            rect(cell, "Metal4", start, y, right, y + TRACK)
        for net, x1, x2, y in self.exits:
            top = tracks[net] + TRACK
            rect(cell, "Metal3", x1, y, x2, top)
            ViaStack(bottom="Metal3", top="Metal4", width=f"{_snap(x2 - x1)} um", height=f"{TRACK} um").draw_at(
                cell, x1, tracks[net])

        # labels and pins at the left end of the tracks
        for net in self.nodes():
            text = db.DText(net, db.DTrans(db.DVector(start + 0.5, tracks[net] + TRACK / 2)))
            cell.shapes(layer(layout, "Metal4", TEXT_DATATYPE)).insert(text)
        for net, use in (("VDDH", "POWER"), ("VDDD", "POWER"), ("VSS", "GROUND")):
            self.add_pin(cell, net, "Metal4", box(start, tracks[net], start + 1.0, tracks[net] + TRACK), use=use)

        # decoupling row over the circuit
        width, length = self.um("cap_width"), self.um("cap_length")
        cap = pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
        x0 = _snap(start + 4.0)
        middle = _snap(bottom + len(order) * TRACK_PITCH / 2)
        y0 = _snap(middle - length / 2)
        pitch = _snap(width + MIM_GAP)
        for index in range(self.cap_count):
            cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x0 + index * pitch, y0))))
        span = (self.cap_count - 1) * pitch + width
        # the Metal5 plates merge over the gaps
        rect(cell, "Metal5", x0 - MIM_PLATE, y0 - MIM_PLATE, x0 + span + MIM_PLATE, y0 + length + MIM_PLATE)

        # top plates joined on TopMetal2 and brought down left of the tracks
        band = (_snap(middle - 5.0), _snap(middle + 5.0))
        for index in range(self.cap_count):
            ViaStack(bottom="TopMetal1", top="TopMetal2", width=f"{_snap(width - 2.0)} um",
                     height="10 um").draw_at(cell, _snap(x0 + index * pitch + 1.0), band[0])
        tower = _snap(start - 7.0)
        rect(cell, "TopMetal2", tower, band[0], x0 + span - 1.0, band[1])
        ViaStack(bottom="Metal4", top="TopMetal2", width="4 um", height="4 um").draw_at(cell, tower, band[0])
        vcas = tracks["VCAS"]
        rect(cell, "Metal4", tower, band[0], tower + 4.0, vcas + TRACK)
        rect(cell, "Metal4", tower, vcas, start, vcas + TRACK)
        self.add_pin(cell, "VCAS", "TopMetal2", box(tower, band[0], tower + 4.0, band[1]), "OUTPUT")

        # bottom plates down to the VSS track through a Metal5 tab left of the row
        vss = tracks["VSS"]
        rect(cell, "Metal5", start + 0.4, vss, x0 - MIM_PLATE + 0.1, vss + TRACK)
        ViaStack(bottom="Metal4", top="Metal5", width="2 um", height=f"{TRACK} um").draw_at(cell, start + 0.4, vss)
