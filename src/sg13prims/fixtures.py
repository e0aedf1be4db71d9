import klayout.db as db

from .driver import Inverter
from .kit import DBU, DENSITY_SOURCE, line_limit_ma, snap
from .primitive import Primitive, box, rect
from .quantities import ParamError
from .rings import GuardRing
from .strap import Strap
from .viastack import ViaStack

RING = "0.3 um"  # tap ring width of every fixture


def ring_box(ring, origin, side="bottom"):
    """Metal1 of one side of a placed GuardRing, in um."""
    tap = ring.tap_outer.moved(origin)
    width = ring.um("ring_width")
    if side == "bottom":
        return db.DBox(tap.left, tap.bottom, tap.right, tap.bottom + width)
    return db.DBox(tap.left, tap.top - width, tap.right, tap.top)


def place_ring(layout, cell, ring, opening):
    """A GuardRing whose opening is the given box; returns the offset of its origin."""
    origin = db.DVector(opening.left, opening.bottom)
    cell.insert(db.DCellInstArray(ring.layout(layout).cell_index(), db.DTrans(origin)))
    return origin


def opening_ring(name, kind, opening, net):
    return GuardRing(name=name, kind=kind, inner_width=f"{snap(opening.width())} um",
                     inner_height=f"{snap(opening.height())} um", ring_width=RING, net=net)


# METAL PRIMITIVES
# A strap or a via stack is one net, so it is given one port (A) to have a pin in its LEF.

class LabelledStrap(Strap):
    """A Strap with a pin over its whole length."""

    ports = ("A",)

    def draw(self, layout, cell):
        super().draw(layout, cell)
        self.add_pin(cell, "A", self.layer, cell.bbox())


class LabelledViaStack(ViaStack):
    """A ViaStack with a pin over its top plate."""

    ports = ("A",)

    def draw(self, layout, cell):
        super().draw(layout, cell)
        self.add_pin(cell, "A", self.top, cell.bbox())


# MOS ARRAY IN ITS BODY RING

class TappedMos(Primitive):
    """A MosArray in a tap ring of its body, with its drain lines and its source lines joined by bars."""

    ports = ("d", "g", "s", "b")

    MARGIN = 1.0   # drawn shapes to the ring opening
    BAR_GAP = 0.3  # line end to the bar of the other net
    BAR = 0.5

    def __init__(self, name, array):
        super().__init__(name)
        if array.line_top == "Metal1":
            raise ParamError(f"TappedMos {name}: the bars join the lines on Metal2, so line_top must reach Metal2")
        if array.line_ends != "flush":
            raise ParamError(f"TappedMos {name}: the bars take flush line ends")
        self.array = array
        self.line_width = array.line_widths()["Metal2"]

        # past the Activ a line goes on in Metal2 alone
        limit = line_limit_ma("Metal2", self.line_width)
        if array.line_current() > limit + 1e-9:
            raise ParamError(f"TappedMos {name}: a {self.line_width} um Metal2 line end carries "
                             f"{array.line_current():.3f} mA, above {limit:.3f} mA ({DENSITY_SOURCE})")
        self.bar = max(self.BAR, Strap.needed_width("Metal2", array.value("current", "mA")))

    def devices(self):
        return self.array.devices()

    def draw(self, layout, cell):
        array = self.array
        cell.insert(db.CellInstArray(array.layout(layout).cell_index(), db.Trans()))
        finger = array.um("finger_width")
        half = self.line_width / 2

        # drain bar above the fingers, source bar below the gate bar
        drain = (snap(finger + self.BAR_GAP), snap(finger + self.BAR_GAP + self.bar))
        gate = array.gate_bar_box()
        source = (snap(gate[1] - self.bar), snap(gate[1]))
        for lines, (low, high), net in ((array.drain_lines(), drain, "d"), (array.source_lines(), source, "s")):
            centres = [array.line_x(index) for index in lines]
            for x in centres:
                rect(cell, "Metal2", snap(x - half), min(low, 0.0), snap(x + half), max(high, finger))
            shape = rect(cell, "Metal2", snap(min(centres) - half), low, snap(max(centres) + half), high)
            self.add_pin(cell, net, "Metal2", shape)
        self.add_pin(cell, "g", "Metal1", box(*gate))

        # body ring, with the NWell filled for a PMOS
        content = cell.dbbox()
        opening = content.enlarged(self.MARGIN, self.MARGIN)
        pmos = array.model.endswith("pmos")
        ring = opening_ring(f"{self.name}_ring", "ntap" if pmos else "ptap", opening, "b")
        origin = place_ring(layout, cell, ring, opening)
        if pmos:
            outer = ring.outer.moved(origin)
            rect(cell, "NWell", outer.left, outer.bottom, outer.right, outer.top)
        self.add_pin(cell, "b", "Metal1", ring_box(ring, origin).to_itype(DBU))


# INVERTER BETWEEN ITS TWO RINGS

class TappedInverter(Primitive):
    """An Inverter with supply bars over its source lines, the NMOS in a ptap ring and the PMOS in an ntap ring."""

    ports = Inverter.ports

    MARGIN = 0.5      # output and gate bars to the ring openings
    SUPPLY_GAP = 0.5  # source line ends to the ring openings
    WELL_SPACE = 1.0  # ptap ring to the NWell of the ntap ring

    def __init__(self, name, inverter):
        super().__init__(name)
        self.inverter = inverter

        # The stage is drawn as a chain draws it, with the gap between its output bars widened for the two rings.
        ptap_rise = 0.36  # pSD edge of the ptap ring above its opening
        ntap_rise = 0.78  # NWell edge of the ntap ring below its opening
        frame = dict(inverter.frame)
        frame["well_gap"] = snap(max(frame["well_gap"], 2 * self.MARGIN + ptap_rise + self.WELL_SPACE + ntap_rise))
        inverter.frame = frame

    def devices(self):
        return self.inverter.devices()

    def draw(self, layout, cell):
        stage = self.inverter
        cell.insert(db.CellInstArray(stage.layout(layout).cell_index(), db.Trans()))
        rows = stage.rows()
        left, right = -self.MARGIN, snap(stage.cell_width() + self.MARGIN)

        vss = max(self.SUPPLY_GAP, Strap.needed_width("Metal2", stage.value("nmos_current", "mA")))
        ptap = db.DBox(left, snap(rows["vss_top"] - vss), right, snap(rows["nmos_out_top"] + self.MARGIN))
        vdd = max(self.SUPPLY_GAP, Strap.needed_width("Metal2", stage.value("pmos_current", "mA")))
        ntap = db.DBox(left, snap(rows["pmos_out"] - self.MARGIN), right, snap(rows["vdd_bottom"] + vdd))

        ground = opening_ring(f"{self.name}_ptap", "ptap", ptap, "VSS")
        ground_origin = place_ring(layout, cell, ground, ptap)
        supply = opening_ring(f"{self.name}_ntap", "ntap", ntap, "VDDD")
        supply_origin = place_ring(layout, cell, supply, ntap)
        outer = supply.outer.moved(supply_origin)
        rect(cell, "NWell", outer.left, outer.bottom, outer.right, outer.top)

        # supply bars from the source line ends over the near ring side, tied to it by a stack that carries only
        # the well current
        for ring, origin, side, edge, net, use in ((ground, ground_origin, "bottom", rows["vss_top"], "VSS", "GROUND"),
                                                   (supply, supply_origin, "top", rows["vdd_bottom"], "VDDD", "POWER")):
            tap = ring_box(ring, origin, side)
            ViaStack(bottom="Metal1", top="Metal2", width=f"{snap(tap.width())} um", height=f"{snap(tap.height())} um",
                     current="0 mA").draw_at(cell, snap(tap.left), snap(tap.bottom))
            low, high = (tap.bottom, edge) if side == "bottom" else (edge, tap.top)
            bar = rect(cell, "Metal2", tap.left, low, tap.right, high)
            for metal in stage.nmos.layers[2:]:
                rect(cell, metal, tap.left, low, tap.right, high)
            self.add_pin(cell, net, "Metal2", bar, use=use)

        # input and output pins on the Metal3 columns, in the gap between the rings
        middle = (rows["nmos_out_top"] + rows["pmos_out"]) / 2
        low, high = snap(middle - 0.5), snap(middle + 0.5)
        self.add_pin(cell, "IN", "Metal3", box(0, low, stage.input_column(), high), "INPUT")
        self.add_pin(cell, "OUT", "Metal3", box(stage.output_x(), low, stage.cell_width(), high), "OUTPUT")
