from dataclasses import dataclass

import klayout.db as db

from ..kit import CUTS, LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE
from ..rings import NBL_ENCLOSURE_ISO_ACTIV
from . import CheckError, read_top, report

HELP = ("every NMOS gate sits in a closed ptap ring inside a closed NWell/nBuLay ring on the right supply, "
        "over nBuLay, with a closed VSS ptap ring outside")
NAME = "guard"
SUPPLY_FOR_VSS = "VDDD"
SUPPLY_OTHER = "VDDH"
SUPPLY_SUBSTRATE = "VSS"


@dataclass
class Ring:
    polygon: db.Polygon
    hole: db.Polygon

    @property
    def area(self):
        return self.hole.area()

    def encloses(self, polygon):
        return (db.Region(polygon) - db.Region(self.hole)).is_empty()

    def inside(self, other):
        return (db.Region(self.polygon) - db.Region(other.hole)).is_empty()


def interior_point(polygon):
    """A point strictly inside the polygon, for probing its net."""
    part = polygon.decompose_convex()[0]
    points = list(part.each_point())
    x = sum(point.x for point in points) // len(points)
    y = sum(point.y for point in points) // len(points)
    return db.Point(x, y)


def rings_of(region):
    found = []
    for polygon in region.merged().each():
        for index in range(polygon.holes()):
            hole = db.Polygon(list(polygon.each_point_hole(index)))
            found.append(Ring(polygon, hole))
    return found


def innermost(rings, polygon):
    around = [ring for ring in rings if ring.encloses(polygon)]
    return min(around, key=lambda ring: (ring.area, ring.hole.bbox().left, ring.hole.bbox().bottom), default=None)


# INPUT

def load(path, top_name=None):
    layout, top = read_top(path, top_name, "--top")
    top.flatten(-1, True)
    return layout, top


def flat(layout, top, name):
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


# CONNECTIVITY

class Nets:
    """Nets of the flattened top cell, traced from the taps and wells up to TopMetal2."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))

        def make(name):
            return self.l2n.make_layer(layout.layer(*LAYERS[name]), name)

        activ, gatpoly, psd = make("Activ"), make("GatPoly"), make("pSD")
        nwell, nbulay, cont = make("NWell"), make("nBuLay"), make("Cont")

        # DERIVED LAYERS
        diffusion = activ - gatpoly
        self.ptap = (diffusion & psd) - nwell
        ntap = (diffusion - psd) & nwell
        nsd = (diffusion - psd) - nwell
        psd_in_nwell = (diffusion & psd) & nwell
        iso_well = (nwell & nbulay).holes() - nwell
        self.nwell = nwell
        for region, name in ((self.ptap, "ptap"), (ntap, "ntap"), (nsd, "nsd"),
                             (psd_in_nwell, "psd_in_nwell"), (iso_well, "iso_well")):
            self.l2n.register(region, name)

        # WELLS AND TAPS
        for region in (iso_well, nwell, nbulay):
            self.l2n.connect(region)
        self.l2n.connect(iso_well, self.ptap)
        self.l2n.connect(nwell, ntap)
        self.l2n.connect(nwell, nbulay)
        for region in (self.ptap, ntap, nsd, psd_in_nwell, gatpoly):
            self.l2n.connect(region)
            self.l2n.connect(region, cont)

        # METAL STACK AND LABELS
        below = cont
        for name in METALS:
            metal = make(name)
            self.l2n.connect(metal)
            self.l2n.connect(below, metal)
            for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
                number = LAYERS[name][0]
                text = self.l2n.make_text_layer(layout.layer(number, datatype), f"{name}_{datatype}")
                self.l2n.connect(metal, text)
            if name in CUTS:
                below = make(CUTS[name])
                self.l2n.connect(metal, below)
        self.l2n.extract_netlist()

    def name(self, region, polygon):
        net = self.l2n.probe_net(region, interior_point(polygon))
        if net is None:
            return None
        return net.name or ""


# CHECK

def where(layout, polygon):
    box = polygon.bbox()
    return f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) um"


def span(layout, polygon):
    box = polygon.bbox()
    return (f"({box.left * layout.dbu:.3f}, {box.bottom * layout.dbu:.3f}) to "
            f"({box.right * layout.dbu:.3f}, {box.top * layout.dbu:.3f}) um")


def by_position(polygon):
    return polygon.bbox().left, polygon.bbox().bottom


def label_findings(label, net, at):
    if net is None:
        return [f"{label} at {at}: no net could be traced"]
    if net == "":
        return [f"{label} at {at}: its net has no label"]
    if "," in net:
        return [f"{label} at {at}: labels {net} short on one net"]
    return []


def nbulay_findings(layout, iso_ring, devices, nbulay):
    findings = []
    at = where(layout, iso_ring.polygon)
    for bare in sorted((db.Region(iso_ring.hole) - nbulay).merged().each(), key=by_position):
        findings.append(f"isolation ring at {at}: nBuLay missing from {span(layout, bare)} inside it")

    # nmosi.b is measured with the Euclidean metric, as in the kit deck
    limit = round(NBL_ENCLOSURE_ISO_ACTIV / layout.dbu)
    for device in sorted(devices.each(), key=by_position):
        device_at = where(layout, device)
        if not (db.Region(device) - nbulay).is_empty():
            findings.append(f"gate Activ at {device_at}: not fully inside nBuLay")
            continue
        pairs = db.Region(device).enclosed_check(nbulay, limit)
        if not pairs.is_empty():
            closest = min(pair.distance() for pair in pairs.each()) * layout.dbu
            findings.append(f"gate Activ at {device_at}: nBuLay edge {closest:.3f} um away, "
                            f"below {NBL_ENCLOSURE_ISO_ACTIV} um (nmosi.b)")
    return findings


def net_findings(layout, nets, well_ring, iso_ring):
    well = nets.name(nets.ptap, well_ring.polygon)
    supply = nets.name(nets.nwell, iso_ring.polygon)
    iso_at = where(layout, iso_ring.polygon)

    findings = label_findings("p-well ptap ring", well, where(layout, well_ring.polygon))
    findings += label_findings("isolation ring", supply, iso_at)
    if findings:
        return findings

    expected = SUPPLY_FOR_VSS if well == "VSS" else SUPPLY_OTHER
    if supply != expected:
        findings.append(f"isolation ring at {iso_at}: on {supply}, must be {expected} for a p-well on {well}")
    return findings


def substrate_findings(layout, nets, substrate_ring):
    net = nets.name(nets.ptap, substrate_ring.polygon)
    at = where(layout, substrate_ring.polygon)
    findings = label_findings("substrate ptap ring", net, at)
    if not findings and net != SUPPLY_SUBSTRATE:
        findings.append(f"substrate ptap ring at {at}: on {net}, must be {SUPPLY_SUBSTRATE}")
    return findings


def check(path, top_name=None):
    """Findings of the guard check, one string each; an empty list passes."""
    layout, top = load(path, top_name)
    activ, gatpoly, psd = flat(layout, top, "Activ"), flat(layout, top, "GatPoly"), flat(layout, top, "pSD")
    nwell, nbulay = flat(layout, top, "NWell"), flat(layout, top, "nBuLay")

    gates = ((gatpoly & activ) - nwell - psd).merged()
    if gates.is_empty():
        raise CheckError(f"no NMOS gate (GatPoly over Activ outside NWell and pSD) in {top.name}")
    ptap_rings = rings_of((activ & psd) - nwell)
    iso_rings = rings_of(nwell & nbulay)

    findings = []
    pairs = {}
    isolated = {}
    for gate in sorted(gates.each(), key=by_position):
        at = where(layout, gate)
        iso = innermost(iso_rings, gate)
        if iso is None:
            findings.append(f"gate at {at}: no closed NWell/nBuLay ring around it")
        else:
            isolated.setdefault(id(iso), (iso, db.Region()))[1].insert(gate)
        inside = [ring for ring in ptap_rings if iso is None or ring.inside(iso)]
        well = innermost(inside, gate)
        if well is None:
            if iso is not None and innermost(ptap_rings, gate) is not None:
                findings.append(f"gate at {at}: no closed ptap ring inside its isolation ring")
            else:
                findings.append(f"gate at {at}: no closed ptap ring around it")
        if iso is not None and well is not None:
            pairs.setdefault((id(well), id(iso)), (well, iso))

    # PLATE AND SUBSTRATE RING OF EACH ISOLATION RING
    substrates = {}
    devices = activ.merged()
    for iso, inside in sorted(isolated.values(), key=lambda item: by_position(item[0].hole)):
        findings += nbulay_findings(layout, iso, devices.interacting(inside), nbulay)
        substrate = innermost(ptap_rings, iso.polygon)
        if substrate is None:
            findings.append(f"isolation ring at {where(layout, iso.polygon)}: no closed substrate ptap ring around it")
        else:
            substrates.setdefault(id(substrate), substrate)

    if pairs or substrates:
        nets = Nets(layout, top)
        for well, iso in pairs.values():
            findings += net_findings(layout, nets, well, iso)
        for substrate in substrates.values():
            findings += substrate_findings(layout, nets, substrate)
    return findings


def add_arguments(parser):
    parser.add_argument("gds", help="layout to check (GDS or OASIS)")
    parser.add_argument("--top", help="top cell, needed when the file has several")


def main(args):
    def run():
        findings = check(args.gds, args.top)
        return findings, len(findings)
    return report(NAME, run)
