import math
from dataclasses import dataclass, field

import klayout.db as db

from .kit import CUT_RULES, GRID, layer, rule, snap
from .primitive import Primitive, box, rect
from .quantities import Flag, NetName, Param, ParamError, Relation


# TAP AND WELL RULES
CONT = CUT_RULES["Cont"]
TAP_MIN = round(CONT["size"] + 2 * rule("Cnt_c"), 3)
TAP_MAX = round(CONT["size"] + 2 * rule("LU_d"), 3)  # one contact row
PSD_ENCLOSURE = rule("pSD_c1")
PSD_SPACE = rule("pSD_b")
PSD_HOLE_AREA = rule("pSD_l")  # um2
NWELL_TIE_ENCLOSURE = rule("NW_e")
NWELL_NOTCH = rule("NW_b")
NBL_WIDTH = rule("NBL_a")
NBL_NOTCH = rule("NBL_b")
NBL_TO_PTAP = rule("NBL_f")
NWELL_TO_ISO_ACTIV = rule("nmosi_c")
NBL_ENCLOSURE_ISO_ACTIV = rule("nmosi_b")
NWELL_NBL_RING = rule("nmosi_d")

# The plate stops at the outer NWell edge, so nmosi.b less nmosi.c sets the isolation ring width.
ISO_RING_MIN = round(max(NWELL_NBL_RING, TAP_MIN + 2 * NWELL_TIE_ENCLOSURE,
                         NBL_ENCLOSURE_ISO_ACTIV - NWELL_TO_ISO_ACTIV), 3)
ISO_OPENING_MIN = round(2 * NWELL_TO_ISO_ACTIV + TAP_MIN, 3)

SOURCE_CONT = "SG13G2 Layout Rules, section 5.14 Cont and section 7.2 LU.d1"
SOURCE_PSD = "SG13G2 Layout Rules, section 5.10 pSD, pSD.b and pSD.l"
SOURCE_NWELL = "SG13G2 Layout Rules, section 5.1 NWell, NW.b and NW.e"
SOURCE_NBL = "SG13G2 Layout Rules, section 5.3 nBuLay, NBL.a and NBL.b"
SOURCE_BURIED = "SG13G2 Layout Rules, section 6.5 nmosi and nmosiHV, nmosi.b"
SOURCE_ISO = "SG13G2 Layout Rules, section 6.5 nmosi and nmosiHV, nmosi.b, nmosi.c and nmosi.d"


def snap_down(value_um):
    return math.floor(value_um / GRID + 1e-9) * GRID


def reject(owner, name, value, why, source):
    raise ParamError(f"{owner}.{name} = {value}: {why} ({source})")


# TAP RING DRAWING

def contact_row(start, stop):
    """Lower edges of the contacts that fit between start and stop, centred."""
    size, space = CONT["size"], CONT["space"]
    length = stop - start
    if length < size - 1e-9:
        return []
    count = int(math.floor((length - size) / (size + space) + 1e-9)) + 1
    used = count * size + (count - 1) * space
    first = start + snap_down((length - used) / 2)
    return [first + index * (size + space) for index in range(count)]


def tap_ring(cell, x1, y1, x2, y2, width):
    """Activ, one contact row per side and Metal1 on the ring between the outer box and its inset."""
    for layer_name in ("Activ", "Metal1"):
        rect(cell, layer_name, x1, y1, x2, y1 + width)
        rect(cell, layer_name, x1, y2 - width, x2, y2)
        rect(cell, layer_name, x1, y1 + width, x1 + width, y2 - width)
        rect(cell, layer_name, x2 - width, y1 + width, x2, y2 - width)

    size, space = CONT["size"], CONT["space"]
    inset = snap_down((width - size) / 2)
    for x in contact_row(x1 + inset, x2 - inset):
        rect(cell, "Cont", x, y1 + inset, x + size, y1 + inset + size)
        rect(cell, "Cont", x, y2 - inset - size, x + size, y2 - inset)
    low = y1 + inset + size + space
    high = y2 - inset - size - space
    for y in contact_row(low, high):
        rect(cell, "Cont", x1 + inset, y, x1 + inset + size, y + size)
        rect(cell, "Cont", x2 - inset - size, y, x2 - inset, y + size)


def ring_shapes(cell, layer_name, outer, inner):
    region = db.Region(box(outer.left, outer.bottom, outer.right, outer.top))
    region -= db.Region(box(inner.left, inner.bottom, inner.right, inner.top))
    cell.shapes(layer(cell.layout(), layer_name)).insert(region)


def grown(bounds, amount):
    return db.DBox(bounds.left - amount, bounds.bottom - amount, bounds.right + amount, bounds.top + amount)


# GUARD RING

class GuardRing(Primitive):
    """A closed tap ring; ptap is Activ in pSD, ntap is Activ in NWell."""

    kind = Param(None, choices={"ptap", "ntap"}, source="SG13G2 Layout Rules, section 4.2")
    inner_width = Param("um", min=PSD_SPACE, grid=GRID, source=SOURCE_PSD)
    inner_height = Param("um", min=PSD_SPACE, grid=GRID, source=SOURCE_PSD)
    ring_width = Param("um", min=TAP_MIN, max=TAP_MAX, grid=GRID, source=SOURCE_CONT)
    net = NetName()
    buried = Flag(default=False, source=SOURCE_NBL)
    relations = (
        Relation(f"a ptap opening of inner_width times inner_height at least {PSD_HOLE_AREA:g} um^2",
                 lambda ring: ring.kind != "ptap" or ring.um("inner_width") * ring.um("inner_height")
                 >= PSD_HOLE_AREA - 1e-9, SOURCE_PSD),
        # A ptap over nBuLay is the tap of an isolated p-well, which nmosi.b wants 1.24 um inside the nBuLay, and the
        # ring's nBuLay ends at its Activ.
        Relation("kind ntap where buried, since only an ntap ring can sit over nBuLay",
                 lambda ring: ring.kind == "ntap" or not ring.buried, SOURCE_BURIED),
    )

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        owner = type(self).__name__
        width, height, ring = self.um("inner_width"), self.um("inner_height"), self.um("ring_width")

        if self.kind == "ntap":
            for param, value in (("inner_width", width), ("inner_height", height)):
                if value < NWELL_NOTCH - 1e-9:
                    reject(owner, param, self._values[param],
                           f"is below the limit {NWELL_NOTCH} um for the NWell opening", SOURCE_NWELL)

        # The drawn nBuLay follows the tap Activ, so NBL.a applies to the ring width itself.
        if self.buried:
            if ring < NBL_WIDTH - 1e-9:
                reject(owner, "ring_width", self._values["ring_width"],
                       f"is below the limit {NBL_WIDTH} um for an ntap over nBuLay", SOURCE_NBL)
            for param, value in (("inner_width", width), ("inner_height", height)):
                hole = value + 2 * NWELL_TIE_ENCLOSURE
                if hole < NBL_NOTCH - 1e-9:
                    reject(owner, param, self._values[param],
                           f"leaves a {hole:.3f} um nBuLay notch, below {NBL_NOTCH} um", SOURCE_NBL)

    @property
    def ports(self):
        return (self.net,)

    @property
    def enclosure(self):
        """Distance from the tap Activ to the drawn edge of the implant or well around it."""
        return PSD_ENCLOSURE if self.kind == "ptap" else NWELL_TIE_ENCLOSURE

    @property
    def inner(self):
        return db.DBox(0, 0, self.um("inner_width"), self.um("inner_height"))

    @property
    def tap_inner(self):
        return grown(self.inner, self.enclosure)

    @property
    def tap_outer(self):
        return grown(self.tap_inner, self.um("ring_width"))

    @property
    def outer(self):
        return grown(self.tap_outer, self.enclosure)

    def draw(self, layout, cell):
        outer, inner = self.tap_outer, self.tap_inner
        tap_ring(cell, outer.left, outer.bottom, outer.right, outer.top, self.um("ring_width"))
        ring_shapes(cell, "pSD" if self.kind == "ptap" else "NWell", self.outer, self.inner)
        if self.buried:
            ring_shapes(cell, "nBuLay", outer, inner)
        self._label(cell, outer)

    def _label(self, cell, outer):
        ring = self.um("ring_width")
        middle = snap((outer.left + outer.right) / 2)
        shape_box = box(middle - 0.1, outer.bottom, middle + 0.1, outer.bottom + ring)
        self.add_pin(cell, self.net, "Metal1", shape_box)


# ISOLATION RING

class IsolationRing(Primitive):
    """NWell ring over an nBuLay plate with an ntap ring in the NWell, isolating the p-well inside."""

    inner_width = Param("um", min=ISO_OPENING_MIN, grid=GRID, source=SOURCE_ISO)
    inner_height = Param("um", min=ISO_OPENING_MIN, grid=GRID, source=SOURCE_ISO)
    ring_width = Param("um", min=ISO_RING_MIN, max=TAP_MAX + 2 * NWELL_TIE_ENCLOSURE, grid=GRID, source=SOURCE_ISO)
    net = NetName(choices={"VDDD", "VDDH"})

    @property
    def ports(self):
        return (self.net,)

    @property
    def inner(self):
        return db.DBox(0, 0, self.um("inner_width"), self.um("inner_height"))

    @property
    def outer(self):
        return grown(self.inner, self.um("ring_width"))

    @property
    def tap_outer(self):
        return grown(self.outer, -NWELL_TIE_ENCLOSURE)

    @property
    def tap_inner(self):
        return grown(self.inner, NWELL_TIE_ENCLOSURE)

    def draw(self, layout, cell):
        outer = self.outer
        rect(cell, "nBuLay", outer.left, outer.bottom, outer.right, outer.top)
        ring_shapes(cell, "NWell", outer, self.inner)
        tap = self.tap_outer
        width = self.um("ring_width") - 2 * NWELL_TIE_ENCLOSURE
        tap_ring(cell, tap.left, tap.bottom, tap.right, tap.top, width)
        middle = snap((tap.left + tap.right) / 2)
        shape_box = box(middle - 0.1, tap.bottom, middle + 0.1, tap.bottom + width)
        self.add_pin(cell, self.net, "Metal1", shape_box)


# ISOLATED NEST

@dataclass
class Nest:
    """Substrate ptap ring around an isolation ring around a p-well ptap ring."""

    rings: list = field(default_factory=list)  # (ring, offset of its opening in um)
    inner: db.DBox = None
    outer: db.DBox = None

    def place(self, cell):
        layout = cell.layout()
        for ring, offset in self.rings:
            child = ring.layout(layout)
            cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(offset)))
        return cell


def isolated_nest(inner_width, inner_height, well_net="VSS", substrate_net="VSS",
                  tap_width="0.3 um", isolation_width="0.85 um", substrate_width="0.3 um", name="nest"):
    """Three rings around an opening at the origin; the isolation ring net follows the p-well net."""
    well = GuardRing(name=f"{name}_well", kind="ptap", inner_width=inner_width, inner_height=inner_height,
                     ring_width=tap_width, net=well_net)

    # NWell at nmosi.c from the p-well tap
    opening = grown(well.tap_outer, NWELL_TO_ISO_ACTIV)
    supply = "VDDD" if well_net == "VSS" else "VDDH"
    isolation = IsolationRing(name=f"{name}_iso", inner_width=f"{snap(opening.width()):.3f} um",
                              inner_height=f"{snap(opening.height()):.3f} um", ring_width=isolation_width, net=supply)
    iso_origin = db.DVector(opening.left, opening.bottom)
    iso_outer = isolation.outer.moved(iso_origin)

    # substrate tap at NBL.f from the plate, which also covers NW.f
    tap_hole = grown(iso_outer, NBL_TO_PTAP)
    clear = grown(tap_hole, -PSD_ENCLOSURE)
    substrate = GuardRing(name=f"{name}_sub", kind="ptap", inner_width=f"{snap(clear.width()):.3f} um",
                          inner_height=f"{snap(clear.height()):.3f} um", ring_width=substrate_width, net=substrate_net)
    sub_origin = db.DVector(clear.left, clear.bottom)

    rings = [(substrate, sub_origin), (isolation, iso_origin), (well, db.DVector(0, 0))]
    return Nest(rings=rings, inner=well.inner, outer=substrate.outer.moved(sub_origin))
