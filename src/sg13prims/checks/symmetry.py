from dataclasses import dataclass

import klayout.db as db

from ..kit import CUTS, LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE
from . import CheckError, read_top, report

HELP = ("side P is the mirror image of side N about the vertical axis, with the P and N rows of each row pair "
        "and the cuts that land on them exchanged")
NAME = "symmetry"
LISTED = 20  # difference polygons printed per layer
SIDES = ("P", "N")


@dataclass
class RowPair:
    name: str
    layer: str
    rows: dict  # side letter to its drawn rectangle

    @property
    def boxes(self):
        return [self.rows[side] for side in SIDES]

    def overlaps(self, other):
        return any(mine.overlaps(theirs) for mine in self.boxes for theirs in other.boxes)

    def same_rows(self, other):
        return sorted(map(str, self.boxes)) == sorted(map(str, other.boxes))


def plural(count, word):
    return f"{count} {word}" + ("" if count == 1 else "s")


def layer_name(info):
    for name, numbers in LAYERS.items():
        if numbers == (info.layer, info.datatype):
            return name
    return f"{info.layer}/{info.datatype}"


class Units:
    """Database units to um text, with as many decimals as the database unit needs."""

    def __init__(self, dbu):
        self.dbu = dbu
        self.digits = max(3, len(f"{dbu:.9f}".rstrip("0").split(".")[1]))

    def __call__(self, value):
        return f"{value * self.dbu:.{self.digits}f}"

    def half(self, doubled):
        return f"{doubled * self.dbu / 2:.{self.digits + 1}f}"

    def box(self, box):
        return f"({self(box.left)}, {self(box.bottom)}) to ({self(box.right)}, {self(box.top)}) um"

    def point(self, point):
        return f"({self(point.x)}, {self(point.y)}) um"


# INPUT

def load(path, cell_name=None):
    layout, top = read_top(path, cell_name, "--cell")
    if top.bbox().empty():
        raise CheckError(f"cell {top.name} is empty")
    return layout, top


def drawn_layers(layout, top):
    """Merged datatype 0 regions of the flattened cell, by layer name."""
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != 0:
            continue
        region = db.Region(top.begin_shapes_rec(index)).merged()
        if not region.is_empty():
            regions[layer_name(info)] = (info.layer, region)
    if not regions:
        raise CheckError(f"cell {top.name} has no drawn shapes (datatype 0)")
    return regions


def labels(layout, top):
    """Label points by GDS layer number and text."""
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (PIN_DATATYPE, TEXT_DATATYPE):
            continue
        for text in db.Texts(top.begin_shapes_rec(index)).each():
            point = db.Point(text.trans.disp.x, text.trans.disp.y)
            found.setdefault(info.layer, {}).setdefault(text.string, []).append(point)
    return found


# ROW PAIRS

def shape_under(region, point):
    probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
    for polygon in region.interacting(probe).each():
        if polygon.inside(point):
            return polygon
    return None


def row_pairs(layout, top, regions, doubled_axis):
    """Row pairs found from NAMEP and NAMEN labels, and findings on the ones that cannot be exchanged."""
    units = Units(layout.dbu)
    by_number = {number: (name, region) for name, (number, region) in regions.items()}
    pairs, findings = [], []

    for number, texts in sorted(labels(layout, top).items()):
        stems = sorted({text[:-1] for text in texts if len(text) > 1 and text[-1] in SIDES})
        for stem in stems:
            if not all(stem + side in texts for side in SIDES):
                continue
            if number not in by_number:
                findings.append(f"labels {stem}P and {stem}N on layer {number} sit on no drawn shape")
                continue
            name, region = by_number[number]

            # distinct shapes under each side's labels
            shapes = {}
            for side in SIDES:
                shapes[side] = []
                for point in texts[stem + side]:
                    polygon = shape_under(region, point)
                    if polygon is None:
                        findings.append(f"label {stem + side} on {name} at {units.point(point)} sits on no drawn shape")
                    elif polygon not in shapes[side]:
                        shapes[side].append(polygon)

            for p_shape in shapes["P"]:
                for n_shape in shapes["N"]:
                    pair, finding = row_pair(stem, name, p_shape, n_shape, doubled_axis, units)
                    if finding:
                        findings.append(finding)
                    elif pair and not any(pair.same_rows(other) for other in pairs):
                        pairs.append(pair)

    # an exchange is only defined for rows that no other pair touches
    kept = []
    for pair in pairs:
        clash = next((other for other in kept if pair.overlaps(other)), None)
        if clash:
            findings.append(f"row pair {pair.name} on {pair.layer} overlaps row pair {clash.name} on {clash.layer}")
        else:
            kept.append(pair)
    return kept, findings


def row_pair(stem, name, p_shape, n_shape, doubled_axis, units):
    """A row pair, a finding, or neither when the two shapes are not rows."""
    if not (p_shape.is_box() and n_shape.is_box()):
        return None, None
    p_box, n_box = p_shape.bbox(), n_shape.bbox()
    crosses = [box.left * 2 < doubled_axis < box.right * 2 for box in (p_box, n_box)]
    apart = p_box.top <= n_box.bottom or n_box.top <= p_box.bottom
    if not (any(crosses) and apart):
        return None, None

    where = f"row pair {stem} on {name}"
    if p_box.height() != n_box.height():
        return None, (f"{where}: rows of unequal height, {stem}P {units(p_box.height())} um "
                      f"and {stem}N {units(n_box.height())} um")
    if (p_box.left, p_box.right) != (n_box.left, n_box.right):
        return None, (f"{where}: rows of unequal x range, {stem}P {units(p_box.left)} to {units(p_box.right)} um "
                      f"and {stem}N {units(n_box.left)} to {units(n_box.right)} um")
    if p_box.left + p_box.right != doubled_axis:
        return None, (f"{where}: rows from {units(p_box.left)} to {units(p_box.right)} um are not centred "
                      f"on the axis at x = {units.half(doubled_axis)} um")
    return RowPair(stem, name, {"P": p_box, "N": n_box}), None


# TRANSFORM

def exchanged(layer, pairs):
    """Row pairs whose exchange applies on this layer: the row layer and the cuts that land on it."""
    found = []
    for pair in pairs:
        cuts = set()
        if pair.layer in METALS:
            position = METALS.index(pair.layer)
            if position > 0:
                cuts.add(CUTS[METALS[position - 1]])
            if pair.layer in CUTS:
                cuts.add(CUTS[pair.layer])
        if layer == pair.layer or layer in cuts:
            found.append(pair)
    return found


def transform(region, doubled_axis, pairs):
    mirrored = region.transformed(db.Trans(db.Trans.M90, db.Vector(doubled_axis, 0)))
    rows = db.Region()
    for pair in pairs:
        for box in pair.boxes:
            rows.insert(box)
    result = mirrored - rows
    for pair in pairs:
        p_box, n_box = pair.boxes
        shift = n_box.bottom - p_box.bottom
        result += (mirrored & db.Region(p_box)).moved(0, shift)
        result += (mirrored & db.Region(n_box)).moved(0, -shift)
    return result.merged()


# CHECK

def check(path, cell_name=None):
    """Lines to print and the number of findings."""
    layout, top = load(path, cell_name)
    units = Units(layout.dbu)
    regions = drawn_layers(layout, top)
    bounds = top.bbox()
    doubled_axis = bounds.left + bounds.right

    report = [f"cell {top.name}, axis at x = {units.half(doubled_axis)} um"]
    pairs, findings = row_pairs(layout, top, regions, doubled_axis)
    for pair in pairs:
        p_box, n_box = pair.boxes
        report.append(f"row pair {pair.name} on {pair.layer} from x = {units(p_box.left)} to {units(p_box.right)} um, "
                      f"{pair.name}P at y = {units(p_box.bottom)} to {units(p_box.top)} um, "
                      f"{pair.name}N at y = {units(n_box.bottom)} to {units(n_box.top)} um")
    report.append(f"{plural(len(regions), 'layer')} compared")

    lines = report + findings
    for name, (number, region) in sorted(regions.items(), key=lambda item: item[1][0]):
        difference = (transform(region, doubled_axis, exchanged(name, pairs)) ^ region).merged()
        if difference.is_empty():
            continue
        polygons = sorted(difference.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom,
                                                                   polygon.bbox().right, polygon.bbox().top))
        findings.append(f"{name}: {plural(len(polygons), 'difference')}")
        lines.append(findings[-1])
        lines += [f"{name}: {units.box(polygon.bbox())}" for polygon in polygons[:LISTED]]
        if len(polygons) > LISTED:
            lines.append(f"{name}: {len(polygons) - LISTED} more not listed")
    return lines, len(findings)


def add_arguments(parser):
    parser.add_argument("gds", help="layout to check (GDS or OASIS)")
    parser.add_argument("--cell", help="cell to check, needed when the file has several top cells")


def main(args):
    return report(NAME, lambda: check(args.gds, args.cell))
