import math

import klayout.db as db

from .kit import (DENSITY_SOURCE, GRID, METAL_RULES, SLIT_WIDTH, TEXT_DATATYPE, layer, new_layout, pcell, rule, snap,
                  units)
from .mos import MosArray
from .primitive import Device, Primitive, box, rect
from .quantities import Count, Param, ParamError, Relation
from .rings import GuardRing, contact_row, isolated_nest
from .viastack import ViaStack

RPPD_SOURCE = "SG13G2 Process Specification, section 2.8 Rppd; rppd PCell bounds of the kit (w, l, b, ps)"
RPPD_RULES = "SG13G2 Layout Rules, section 5.13 Rppd (Rppd.a)"
# the PCell heads are w - 0.04 um by 0.3 um, and their Metal1 to Metal3 stacks need M2.d from w = 0.52 um
HEAD_RULES = "SG13G2 Layout Rules, Rppd.a, and M2.d over the 0.3 um tall heads of the rppd PCell"
BEND_SOURCE = "a straight rppd brings the Metal3 exits of its two heads together"
# Up to 2 Rppd.b the stripes share one pSD and EXTBlock. Wider spaces up to 0.68 um break pSD.b or EXTB.b at
# the bends, because the PCell stops before its pSD notch fill for b of 2 or more, and an even b from 0.4 um on
# draws a single head.
SPACE_PLAIN = round(2 * rule("Rppd_b"), 3)
SPACE_WIDE = 0.69
SPACE_SOURCE = "IHP PCell traps for the rppd PCell; SG13G2 Layout Rules, pSD.b and EXTB.b"
MIM_SOURCE = "SG13G2 Process Specification, section 2.12 MIM Capacitor; SG13G2 Layout Rules, MIM.a and MIM.g; cmim PCell bounds"
SOA_SOURCE = "SOA parameters of the kit's PSP models (VDB_MAX 1.6 V)"
MIM_AREA_MAX = 5625.0  # um2 per device, MIM.g
MIM_DENSITY = 1.5      # fF/um2, cmim_caspec of the kit
MIM_PERIMETER = 0.04   # fF/um, CJSW of cmim_core
MIM_PLATE = 0.6        # Metal5 plate beyond the MIM edge, Mim_c
MIM_GAP = 2.0          # MIM to MIM, so that the TopMetal1 plates keep TM1.b
GATE_SOURCE = "SOA parameters of the kit's PSP models (VGS_MAX 1.6 V for sg13_lv_nmos); MosArray finger bounds"
GATE_DENSITY = 4.35    # fF/um2 of sg13_hv_nmos gate area at VGS = 1.8 V, AC run at tt
TRACK = 1.0            # Metal4 routing track width
TRACK_PITCH = 2.2
EXIT = 0.8             # Metal3 exit width
NEST_GAP = 2.0         # between the substrate rings of two nests, for NBL.c between rings on two supplies

# RPPD of the kit model (ngspice models, resistors_mod.lib and cornerRES.lib)
RPPD_SHEET = 260.0        # ohm per square, typical
RPPD_WIDTH_GROWTH = 0.006  # um added to w
RPPD_KAPPA = 1.85
RPPD_HEAD = 35.0          # ohm um at each contact end

# GATE CAPACITOR, in the coordinates of a row's MosArray
ROW_GAP = 2.35          # finger top to the next row: ptap stripe, then the gate bus
STRIPE = (0.85, 1.15)   # ptap stripe above the fingers, TGO.b from the row's ThickGateOx
BUS = (-1.85, -0.25)    # Metal2 to Metal4 gate bus under the fingers
FIRST_ROW = 1.3         # opening bottom to the first row
LAST_ROW = 0.82         # last finger top to the opening top
SPACE_LEAST = 2.0       # gate_space that clears a stripe above the last row from the ring
EDGE = 1.2              # Activ to the opening sides, so the Via4 on the outer lines keep M5.f from the walls
WALL = 2.4              # VCAS via wall from Metal4 to TopMetal2, over the ring band of the gate nest
WALL_SPACE = 0.65       # Metal5 plate to a wall, M5.f
WALL_TO_MIM = 1.75      # wall edge to MIM: TM1.b to a cmim top plate, which can reach 0.04 um past its MIM
BAND = 20.0             # TopMetal2 band height, under the 30 um of Slt.c
BAND_GAP = 2.5
CHANNEL_GAP = 1.0       # VCAS track to the gate nest
VCAS_PIN = 10.0         # TopMetal2 pin on the left wall, centred on the gate nest


def head_inset(first, second):
    """How far each Metal3 exit of two heads side by side stops short of its inner edge, for Mn.e between them.

    An odd bend count puts both heads at one end, and their exits run up to the tracks, far over the 1 um of Mn.e.
    The head stacks keep the full head width for M2.d, over a run of only 0.3 um.
    """
    if first.bottom >= second.top or second.bottom >= first.top:
        return 0.0
    gap = max(first.left, second.left) - min(first.right, second.right)
    short = METAL_RULES["Metal3"]["wide_space"] - gap
    if short <= 1e-9:
        return 0.0
    return snap(math.ceil(round(short / 2 / GRID, 6)) * GRID)


def space_relation(prefix):
    def holds(bias):
        space = bias.um(f"{prefix}_space")
        odd = getattr(bias, f"{prefix}_bends") % 2 == 1
        return space <= SPACE_PLAIN + 1e-9 or (odd and space >= SPACE_WIDE - 1e-9)

    return Relation(f"{prefix}_space up to {SPACE_PLAIN:g} um, or from {SPACE_WIDE:g} um with odd {prefix}_bends",
                    holds, SPACE_SOURCE)


def decoupling_pf(mim_count, mim_width, mim_length, gate_area):
    """MIM row and gate capacitor in pF, from um and um2."""
    mim = MIM_DENSITY * mim_width * mim_length + MIM_PERIMETER * 2 * (mim_width + mim_length)
    return (mim_count * mim + GATE_DENSITY * gate_area) * 1e-3


def rppd_resistance(width, length, bends, space, sheet=RPPD_SHEET):
    weff = width + RPPD_WIDTH_GROWTH
    leff = (bends + 1) * length + (2 / RPPD_KAPPA * weff + space) * bends
    return sheet * leff / weff + 2 * RPPD_HEAD / width


class CascodeBias(Primitive):
    """VCAS from an rppd current into a diode stack with a peaking resistor, decoupled by cap_cmim."""

    ports = ("VCAS", "VDDH", "VDDD", "VSS")

    target = Param("V", min=1.5, max=2.1,
                   source="VCAS window of the design review (R1, L2): the switch node follows VCAS one for one")

    resistor_width = Param("um", min=0.52, max=10, grid=0.01, source=HEAD_RULES)
    resistor_length = Param("um", min=0.5, max=1000, grid=0.01, source=RPPD_SOURCE)
    resistor_bends = Count(min=1, max=100, source=f"{RPPD_SOURCE}; {BEND_SOURCE}")
    resistor_space = Param("um", min=0.18, max=9.99, grid=0.01, default="0.18 um", source=RPPD_SOURCE)
    peaking_width = Param("um", min=0.52, max=10, grid=0.01, source=HEAD_RULES)
    peaking_length = Param("um", min=0.5, max=1000, grid=0.01, source=RPPD_SOURCE)
    peaking_bends = Count(min=1, max=100, source=f"{RPPD_SOURCE}; {BEND_SOURCE}")
    peaking_space = Param("um", min=0.18, max=9.99, grid=0.01, default="0.18 um", source=RPPD_SOURCE)

    # M1 and M2, then M3 and M4 from the top of the stack down
    upper_model = Param(None, choices={"sg13_hv_nmos", "sg13_lv_nmos"}, source="SG13G2 device list")
    upper_width = Param("um", min=1, max=400, grid=0.01)
    upper_length = Param("um", min=0.13, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly")
    upper_fingers = Count(min=1, max=40)
    lower_model = Param(None, choices={"sg13_hv_nmos", "sg13_lv_nmos"}, source="SG13G2 device list")
    lower_width = Param("um", min=1, max=400, grid=0.01)
    lower_length = Param("um", min=0.13, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly")
    lower_fingers = Count(min=1, max=40)
    lower_count = Count(min=1, max=2, default=1)
    wells = Param(None, choices={"own"}, default="own", source=SOA_SOURCE)  # each device on its own source

    cap_width = Param("um", min=1.14, max=1000, grid=0.01, source=MIM_SOURCE)
    cap_length = Param("um", min=1.14, max=1000, grid=0.01, source=MIM_SOURCE)
    cap_count = Count(min=1, max=8, source=MIM_SOURCE)

    # thick-oxide gate capacitor under the MIM, gate on VCAS
    gate_model = Param(None, choices={"sg13_hv_nmos"}, default="sg13_hv_nmos", source=GATE_SOURCE)
    gate_length = Param("um", min=0.45, max=10, grid=0.01, source="SG13G2 Layout Rules, section 5.8 GatPoly; nmosHV PCell")
    gate_finger = Param("um", min=0.43, max=20, grid=0.01,
                        source=f"{GATE_SOURCE}; SG13G2 Layout Rules, M1.d of the 0.21 um Metal1 line of a finger")
    gate_fingers = Count(min=1, max=200, source=GATE_SOURCE)
    gate_rows = Count(min=1, max=8)
    # bare p-well above the last row, so that the MIM row over the nest can hold more than the fingers under it
    gate_space = Param("um", min=0, max=400, grid=0.01, default="0 um")
    nest_width = Param("um", min=0, max=400, grid=0.01, default="0 um")  # gate nest opening, 0: as the stack row

    # CURRENTS
    load_current = Param("mA", min=0, max=20, default="2 mA", source=DENSITY_SOURCE)  # RMS of both cascode gates
    stack_current = Param("mA", min=0, max=5, default="0.1 mA", source=DENSITY_SOURCE)  # DC of the diode stack

    relations = (
        space_relation("resistor"),
        space_relation("peaking"),
        Relation(f"gate_space zero or at least {SPACE_LEAST:g} um, for the ptap stripe above the last row",
                 lambda bias: bias.um("gate_space") < 1e-9 or bias.um("gate_space") >= SPACE_LEAST - 1e-9,
                 "SG13G2 Layout Rules, LU.b and Act.b"),
        Relation(f"gate_rows of gate_finger give a gate nest at least as tall as the {VCAS_PIN:g} um VCAS pin on "
                 "the TopMetal2 of its wall",
                 lambda bias: bias.nest_height() >= VCAS_PIN - 1e-9, "SG13G2 Layout Rules, Pin.h"),
    )

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        area = self.um("cap_width") * self.um("cap_length")
        if area > MIM_AREA_MAX + 1e-9:
            raise ParamError(f"CascodeBias.cap_width = {self.um('cap_width')} um: {area:.0f} um2 per MIM is above "
                             f"the limit {MIM_AREA_MAX:.0f} um2 ({MIM_SOURCE})")
        self.arrays = []
        for index, (model, width, length, fingers) in enumerate(self.stack()):
            finger = snap(width / fingers, 0.01)
            if abs(finger * fingers - width) > 1e-6:
                raise ParamError(f"CascodeBias: M{index + 1} of {width} um does not split into {fingers} fingers "
                                 "on the 10 nm grid")
            self.arrays.append(MosArray(name=f"{self.name}_m{index + 1}", model=model, finger_width=f"{finger} um",
                                        length=f"{length} um", fingers=fingers))
        self.gate = MosArray(name=f"{self.name}_cg", model=self.gate_model, finger_width=self._values["gate_finger"],
                             length=self._values["gate_length"], fingers=self.gate_fingers, line_top="Metal4")

    # STACK

    def amps(self, name, shared_by=1):
        return f"{self.value(name, 'mA') / shared_by:.6g} mA"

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

    def opening_height(self):
        """Opening of the gate nest: every row of fingers, the stripes and buses between them, and both ends."""
        finger = self.um("gate_finger")
        return snap(FIRST_ROW + (self.gate_rows - 1) * (finger + ROW_GAP) + finger + LAST_ROW + self.um("gate_space"))

    def nest_height(self):
        # the rings grow the opening alike on every side, so any width gives the height
        return isolated_nest("10 um", f"{self.opening_height()} um", well_net="VSS", name="probe").outer.height()

    def gate_area(self):
        """Drawn gate area of the gate capacitor in um2."""
        return self.gate_rows * self.gate_fingers * self.um("gate_finger") * self.um("gate_length")

    def one_mim_ff(self):
        width, length = self.um("cap_width"), self.um("cap_length")
        return MIM_DENSITY * width * length + MIM_PERIMETER * 2 * (width + length)

    def rppd_ohm(self, prefix):
        return rppd_resistance(self.um(prefix + "_width"), self.um(prefix + "_length"),
                               getattr(self, prefix + "_bends"), self.um(prefix + "_space"))

    def capacitance_pf(self):
        return decoupling_pf(self.cap_count, self.um("cap_width"), self.um("cap_length"), self.gate_area())

    def rppd(self, prefix):
        return {"w": f"{self.um(prefix + '_width'):g}u", "l": f"{self.um(prefix + '_length'):g}u",
                "b": getattr(self, f"{prefix}_bends"), "ps": f"{self.um(prefix + '_space'):g}u"}

    # NETLIST

    def devices(self):
        found = [Device("R1", "rppd", {"1": "VDDH", "2": "X1", "bn": "VSS"}, self.rppd("resistor"),
                        f"{self.rppd_ohm('resistor'):.1f}"),
                 Device("R2", "rppd", {"1": "X1", "2": "VCAS", "bn": "VSS"}, self.rppd("peaking"),
                        f"{self.rppd_ohm('peaking'):.1f}")]
        for index, (array, nets) in enumerate(zip(self.arrays, self.device_nets())):
            params = array.devices()[0].params
            found.append(Device(f"M{index + 1}", array.model, dict(zip("dgsb", nets)), params))
        size = {"w": f"{self.um('cap_width'):g}u", "l": f"{self.um('cap_length'):g}u"}
        for index in range(self.cap_count):
            found.append(Device(f"C{index + 1}", "cap_cmim", {"PLUS": "VCAS", "MINUS": "VSS"}, dict(size),
                                f"{self.one_mim_ff():.3f}f"))
        # The kit's PSP model puts a fixed RGO of 35 ohm in every instance's gate, so the gate capacitor is listed
        # finger by finger, as the extracted netlist has it; one instance per row would hide it behind 35 ohm.
        finger = {"w": f"{self.um('gate_finger'):g}u", "l": f"{self.um('gate_length'):g}u", "ng": 1}
        for index in range(self.gate_rows * self.gate_fingers):
            found.append(Device(f"MC{index + 1}", self.gate_model, {"d": "VSS", "g": "VCAS", "s": "VSS", "b": "VSS"},
                                dict(finger)))
        return found

    # LAYOUT

    def draw(self, layout, cell):
        self.exits = []   # (net, x1, x2, y1, y2) of each Metal3 exit stack
        frame = self.frame(*self.draw_stack(layout, cell))
        self.draw_gate_cap(layout, cell, frame)
        self.draw_channel(cell, frame)
        self.draw_plates(layout, cell, frame)

        # move the cell to the origin for LEF
        shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
        cell.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)

    def plan(self):
        """The frame of the decoupling for these stack values, from a scratch layout of the stack alone."""
        layout = new_layout()
        self.exits = []
        return self.frame(*self.draw_stack(layout, layout.create_cell(f"{self.name}_plan")))

    def draw_stack(self, layout, cell):
        """Nests and resistors in a row inside one substrate ring; returns the ring's outer and tap boxes."""
        x = 0.0
        nests = []
        for index, (array, nets) in enumerate(zip(self.arrays, self.device_nets())):
            bounds = self.draw_nest(layout, cell, index, array, nets, x)
            nests.append(bounds)
            x = bounds.right + NEST_GAP
        block = self.draw_resistors(layout, cell, x)
        inside = db.DBox(nests[0].left, min(b.bottom for b in nests + [block]), block.right,
                         max(b.top for b in nests + [block]))
        outer = GuardRing(name=f"{self.name}_sub", kind="ptap", inner_width=f"{snap(inside.width() + 2.0)} um",
                          inner_height=f"{snap(inside.height() + 2.0)} um", ring_width="0.3 um", net="VSS")
        origin = db.DVector(inside.left - 1.0, inside.bottom - 1.0)
        cell.insert(db.DCellInstArray(outer.layout(layout).cell_index(), db.DTrans(origin)))
        tap = outer.tap_outer.moved(origin)
        self.ring_exit(cell, "VSS", tap.left + 0.5, tap.top - 0.3, 0.3)
        return outer.outer.moved(origin), tap

    def frame(self, stack, tap):
        """Tracks, gate nest and MIM area above the stack row."""
        order = ["VSS", "VDDD", "VDDH"] + self.nodes() + ["VCAS"]
        bottom = snap(tap.top + 2.0)
        tracks = {net: snap(bottom + index * TRACK_PITCH) for index, net in enumerate(order)}
        pitch = self.gate.pitch
        fit = int((stack.width() - 2 * 2.4 - 2 * EDGE - 0.3) // pitch)
        active = self.gate.active_width()
        opening_width = snap(max(stack.width() - 2 * 2.4, active + 2 * EDGE, self.um("nest_width")))
        opening_height = self.opening_height()
        nest = isolated_nest(f"{opening_width} um", f"{opening_height} um", well_net="VSS", name=f"{self.name}_cn")
        origin = db.DVector(snap(stack.left - nest.outer.left),
                            snap(tracks["VCAS"] + TRACK + CHANNEL_GAP - nest.outer.bottom))
        outline = nest.outer.moved(origin)
        start = snap(stack.left - 1.5)
        right = max(stack.right, outline.right)
        mim = db.DBox(outline.left + WALL + WALL_TO_MIM, stack.bottom + MIM_PLATE,
                      outline.right - WALL - WALL_TO_MIM, outline.top - MIM_PLATE)
        return dict(tracks=tracks, order=order, nest=nest, origin=origin, outline=outline, fit=fit,
                    opening=(opening_width, opening_height), start=start, right=right, stack=stack, tap=tap,
                    mim=mim)

    def ring_exit(self, cell, net, x, y, height):
        """Metal1 of a ring up to a Metal3 exit at (x, y), the bottom of a ring side `height` tall."""
        ViaStack(bottom="Metal1", top="Metal3", width=f"{EXIT} um", height=f"{snap(height)} um",
                 current=self.amps("stack_current")).draw_at(
            cell, snap(x), snap(y))
        self.exits.append((net, snap(x), snap(x + EXIT), snap(y), snap(y + height)))

    def draw_nest(self, layout, cell, index, array, nets, left):
        """One device in its own isolated p-well tied to its source; returns the nest's outer box."""
        drain, gate, source, bulk = nets
        device = array.layout(layout)
        active, finger = array.active_width(), array.um("finger_width")
        opening = db.DBox(-1.2, -3.4, active + 3.0, finger + 2.6)
        nest = isolated_nest(f"{snap(opening.width())} um", f"{snap(opening.height())} um", well_net=bulk,
                             name=f"{self.name}_n{index + 1}")
        shift = db.DVector(left - nest.outer.left - opening.left, 1.0 - nest.outer.bottom - opening.bottom)
        origin = db.DVector(opening.left, opening.bottom) + shift
        for ring, offset in nest.rings:
            cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin + offset)))
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(shift)))
        dx, dy = shift.x, shift.y

        def r(layer_name, x1, y1, x2, y2):
            rect(cell, layer_name, snap(x1 + dx), snap(y1 + dy), snap(x2 + dx), snap(y2 + dy))

        def stack(bottom, top, x1, y1, x2, y2):
            ViaStack(bottom=bottom, top=top, width=f"{snap(x2 - x1)} um", height=f"{snap(y2 - y1)} um",
                     current=self.amps("stack_current")).draw_at(
                cell, snap(x1 + dx), snap(y1 + dy))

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
            self.exits.append((gate, snap(gate_x[0] + dx), snap(gate_x[1] + dx), snap(y1 + dy), snap(y2 + dy)))

        # exits on Metal3
        middle = (min(drains) + max(drains)) / 2
        stack("Metal2", "Metal3", middle - EXIT / 2, drain_bar[0], middle + EXIT / 2, drain_bar[1])
        self.exits.append((drain, snap(middle - EXIT / 2 + dx), snap(middle + EXIT / 2 + dx),
                           snap(drain_bar[0] + dy), snap(drain_bar[1] + dy)))
        stack("Metal2", "Metal3", -1.0, source_bar[0], -1.0 + EXIT, source_bar[1])
        self.exits.append((source, snap(-1.0 + dx), snap(-1.0 + EXIT + dx), snap(source_bar[0] + dy),
                           snap(source_bar[1] + dy)))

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
        ring = GuardRing(name=f"{self.name}_res", kind="ptap", inner_width=f"{snap(width)} um",
                         inner_height=f"{snap(height)} um", ring_width="0.3 um", net="VSS")
        origin = db.DVector(left - ring.outer.left, 1.0 - ring.outer.bottom)
        cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin)))
        x = origin.x + 2.0
        heads = []
        for resistor, bound in zip(cells, bounds):
            offset = db.DVector(snap(x - bound.left), snap(origin.y + 2.0 - bound.bottom))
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
            inset = head_inset(*found)
            leftmost = min(head.left for head in found)
            for head, net in zip(found, (first, second)):
                ViaStack(bottom="Metal1", top="Metal3", width=f"{snap(head.width())} um",
                         height=f"{snap(head.height())} um", current=self.amps("stack_current")).draw_at(cell, snap(head.left), snap(head.bottom))
                left, right = snap(head.left), snap(head.right)
                if head.left <= leftmost + 1e-9:
                    right = snap(right - inset)
                else:
                    left = snap(left + inset)
                self.exits.append((net, left, right, snap(head.bottom), snap(head.top)))
        tap = ring.tap_outer.moved(origin)
        self.ring_exit(cell, "VSS", tap.left + 0.5, tap.top - 0.3, 0.3)
        return ring.outer.moved(origin)

    def draw_gate_cap(self, layout, cell, frame):
        """Rows of the gate capacitor in one isolated p-well at VSS, with ptap stripes between the rows."""
        nest, origin, outline = frame["nest"], frame["origin"], frame["outline"]
        width, height = frame["opening"]
        for ring, offset in nest.rings:
            cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin + offset)))
        gate = self.gate.layout(layout)
        finger = self.um("gate_finger")
        left = snap(origin.x + (width - self.gate.active_width()) / 2)
        lines = [self.gate.line_x(index) for index in range(self.gate.line_count())]
        upper = self.gate.line_widths()["Metal4"]
        x1, y1, x2, y2 = self.gate.gate_bar_box()
        for row in range(self.gate_rows):
            y = snap(origin.y + FIRST_ROW + row * (finger + ROW_GAP))
            cell.insert(db.DCellInstArray(gate.cell_index(), db.DTrans(db.DVector(left, y))))

            # every line up to the Metal5 plate, and on Metal1 up to the stripe or ring above
            for x in lines:
                ViaStack(bottom="Metal4", top="Metal5", width=f"{upper} um", height=f"{finger} um",
                         current=self.amps("load_current", self.gate_rows * len(lines))).draw_at(
                    cell, snap(left + x - upper / 2), y)
                rect(cell, "Metal1", snap(left + x - 0.105), y + finger, snap(left + x + 0.105),
                     snap(y + finger + STRIPE[0] + 0.1))

            # gate bar up to the bus, and the bus from wall to wall
            ViaStack(bottom="Metal1", top="Metal2", width=f"{snap(x2 - x1)} um", height=f"{snap(y2 - y1)} um",
                     current=self.amps("load_current", self.gate_rows)).draw_at(cell, snap(left + x1), snap(y + y1))
            ViaStack(bottom="Metal2", top="Metal4", width=f"{snap(outline.width())} um",
                     height=f"{snap(BUS[1] - BUS[0])} um",
                     current=self.amps("load_current", self.gate_rows)).draw_at(cell, outline.left, snap(y + BUS[0]))

            # the last row needs its own stripe once bare p-well, not the ring, lies above it
            if row < self.gate_rows - 1 or self.um("gate_space") > 0:
                self.draw_stripe(cell, origin.x - 0.03, origin.x + width + 0.03, snap(y + finger + STRIPE[0]))

        # substrate ring to the plate along its top side, between the walls
        substrate, offset = nest.rings[0]
        top = substrate.tap_outer.moved(origin + offset)
        span = snap(outline.width() - 2 * (WALL + 1.0))
        ViaStack(bottom="Metal1", top="Metal5", width=f"{span} um", height="0.3 um",
                 current=self.amps("stack_current")).draw_at(
            cell, snap(outline.left + WALL + 1.0), snap(top.top - 0.3))

        # isolation ring down to the VDDD track at the left end, clear of the exits of the stack
        isolation, offset = nest.rings[1]
        ring = isolation.tap_outer.moved(origin + offset)
        self.ring_exit(cell, "VDDD", ring.left + 0.5, ring.bottom, isolation.um("ring_width") - 0.48)

    def draw_stripe(self, cell, x1, x2, y):
        """A ptap stripe across the p-well, which keeps every finger within LU.b of a tie."""
        rect(cell, "Activ", x1, y, x2, snap(y + 0.3))
        rect(cell, "Metal1", x1, y, x2, snap(y + 0.3))
        rect(cell, "pSD", snap(x1 - 0.03), snap(y - 0.03), snap(x2 + 0.03), snap(y + 0.33))
        for x in contact_row(snap(x1 + 0.25), snap(x2 - 0.25)):
            rect(cell, "Cont", snap(x), snap(y + 0.07), snap(x + 0.16), snap(y + 0.23))

    def draw_channel(self, cell, frame):
        """Metal4 tracks above the stack, and the Metal3 exits to them."""
        tracks, start, right = frame["tracks"], frame["start"], frame["stack"].right
        for net, y in tracks.items():
            rect(cell, "Metal4", start, y, right, y + TRACK)
        for net, x1, x2, y1, y2 in self.exits:
            y = tracks[net]
            rect(cell, "Metal3", x1, min(y1, y), x2, max(y2, y + TRACK))
            ViaStack(bottom="Metal3", top="Metal4", width=f"{snap(x2 - x1)} um", height=f"{TRACK} um",
                     current=self.amps("stack_current")).draw_at(
                cell, x1, y)

        # the VSS track to the plate along its length
        ViaStack(bottom="Metal4", top="Metal5", width=f"{snap(right - start - 1.5)} um", height=f"{TRACK} um",
                 current=self.amps("load_current")).draw_at(
            cell, snap(start + 1.5), tracks["VSS"])

        # labels and pins at the left end of the tracks
        for net in self.nodes():
            text = db.DText(net, db.DTrans(db.DVector(start + 0.5, tracks[net] + TRACK / 2)))
            cell.shapes(layer(cell.layout(), "Metal4", TEXT_DATATYPE)).insert(text)
        for net in ("VDDH", "VDDD"):
            self.add_pin(cell, net, "Metal4", box(start, tracks[net], start + 1.0, tracks[net] + TRACK), use="POWER")

    def draw_plates(self, layout, cell, frame):
        """VCAS walls at both sides of the gate nest, the MIM row over everything, and the plates joined."""
        outline, mim, start = frame["outline"], frame["mim"], frame["start"]
        walls = [outline.left, snap(outline.right - WALL)]
        for x in walls:
            ViaStack(bottom="Metal4", top="TopMetal2", width=f"{WALL} um", height=f"{snap(outline.height())} um",
                     current=self.amps("load_current")).draw_at(
                cell, x, outline.bottom)

        # the left wall meets the VCAS track
        rect(cell, "Metal4", outline.left, frame["tracks"]["VCAS"], outline.left + WALL, outline.bottom + 0.5)

        # MIM columns, checked against the frame
        width, length = self.um("cap_width"), self.um("cap_length")
        span = self.cap_count * width + (self.cap_count - 1) * MIM_GAP
        if span > mim.width() + 1e-6 or length > mim.height() + 1e-6:
            raise ParamError(f"CascodeBias: {self.cap_count} MIM of {width} by {length} um need {span:.2f} by "
                             f"{length} um, the frame over the gate capacitor is {mim.width():.2f} by "
                             f"{mim.height():.2f} um")
        cap = pcell(layout, "cmim", w=f"{width:g}u", l=f"{length:g}u")
        mims = db.Region()
        for index in range(self.cap_count):
            x = snap(mim.left + index * (width + MIM_GAP))
            cell.insert(db.DCellInstArray(cap.cell_index(), db.DTrans(db.DVector(x, mim.bottom))))
            mims.insert(box(x, mim.bottom, x + width, mim.bottom + length))

            # TopVia2 strips over the top plate
            strip = 3.0
            count = max(1, int((width - 2.0 + 3.0) // (strip + 3.0)))
            pitch = (width - 2.0 - strip) / max(count - 1, 1)
            for column in range(count):
                ViaStack(bottom="TopMetal1", top="TopMetal2", width=f"{strip} um", height=f"{snap(length - 2.0)} um",
                         current=self.amps("load_current", count)).draw_at(cell, snap(x + 1.0 + column * pitch),
                                                                      snap(mim.bottom + 1.0))

        # VSS plate on Metal5 over the whole cell, clear of the walls; VCAS sheet on TopMetal2
        plate = db.Region(box(start, frame["stack"].bottom, frame["right"], outline.top))
        for x in walls:
            plate -= db.Region(box(x - WALL_SPACE, outline.bottom - WALL_SPACE, x + WALL + WALL_SPACE,
                                   outline.top + WALL_SPACE))
        # Metal5 that no MIM covers would need slits where it is Slt.c wide, and the plate has none
        if not (plate.merged() - mims).sized(-units(SLIT_WIDTH / 2)).is_empty():
            raise ParamError(f"CascodeBias.cap_count, cap_width and cap_length: {self.cap_count} MIM of {width:g} by "
                             f"{length:g} um leave {SLIT_WIDTH:g} um or more of the Metal5 plate uncovered in the "
                             f"{mim.width():.2f} by {mim.height():.2f} um frame (SG13G2 Layout Rules, Slt.c.M5)")
        cell.shapes(layer(layout, "Metal5")).insert(plate.merged())
        height = outline.top - mim.bottom
        count = math.ceil((height + BAND_GAP) / (BAND + BAND_GAP))
        band = snap((height - (count - 1) * BAND_GAP) / count)
        bands = db.Region()
        for index in range(count):
            y = snap(mim.bottom + index * (band + BAND_GAP))
            bands.insert(rect(cell, "TopMetal2", outline.left, y, outline.right, min(y + band, outline.top)))

        # The bands meet only through the top plates, so a short MIM that reaches no band at the walls is open.
        at_walls = bands.interacting(db.Region([box(x, outline.bottom, x + WALL, outline.top) for x in walls]))
        strips = db.Region(cell.shapes(layer(layout, "TopVia2"))) & mims
        if strips.interacting(at_walls).is_empty():
            raise ParamError(f"CascodeBias.cap_length = {length:g} um: the TopVia2 of the MIM top plates reach no "
                             "TopMetal2 band that meets the VCAS walls, so the MIMs would be left off VCAS")

        # pins at the plates
        middle = snap((outline.bottom + outline.top) / 2)
        self.add_pin(cell, "VCAS", "TopMetal2",
                     box(outline.left, middle - VCAS_PIN / 2, outline.left + WALL, middle + VCAS_PIN / 2), "OUTPUT")
        vss = frame["tracks"]["VSS"]
        self.add_pin(cell, "VSS", "Metal5", box(start, vss, start + 1.0, vss + 4.0), use="GROUND")
