import json
import math
import os
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db
import numpy as np
from scipy import sparse
from scipy.sparse import csgraph
from scipy.sparse.linalg import splu
from scipy.spatial import cKDTree

from ..kit import CUTS, LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE
from . import CheckError, read_top, report
from .guard import interior_point

HELP = ("RMS current of every conductor cross-section and cut array on the nets of each finger, "
        "from the per-finger currents or waveforms of a simulation, against the kit's limits")
NAME = "current_density"
CELL_SIZE = 0.25  # um, longest side of a mesh cell, under the 0.41 um via pitch of the lines
BALANCE = 0.25  # largest RMS imbalance of an inner net, over the RMS sum of its absolute injections
WAVE_TOLERANCE = 0.02  # largest mismatch of a wave's RMS and its RMS field, or WAVE_FLOOR if larger
WAVE_FLOOR = 0.001  # mA
NOISE = 1e-6  # mA, the solver's residue where currents cancel
REACH = 2.0  # um a side's Metal1 line is followed along the gate when telling drain from source
MODELS = {"sg13_hv_nmos": True, "sg13_lv_nmos": False, "sg13_lv_pmos": False}  # model to thick oxide
FILE_KEYS = ("cell", "corner", "unit", "netlist", "netlist_sha256", "fingers")
RECORD_KEYS = ("device", "model", "gate", "drain", "source", "drain_ma", "source_ma", "gate_ma")
TERMINALS = ("drain", "source", "gate")

# MAGIC EXTRACTION RULES, typical variant, in milliohm per square and per cut
EXTRACTION = Path("ihp-sg13g2") / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
TYPICAL = "(),(lvs)"
SHEET_NAMES = {metal: f"(allm{number})/metal{number}" for number, metal in enumerate(METALS, 1)}
CUT_NAMES = {"Via1": "via1", "Via2": "via2", "Via3": "via3", "Via4": "via4", "TopVia1": "via5", "TopVia2": "via6"}
CONTACT_NAMES = ("alldiffcont", "pc")


# CURRENT LIMITS
# SG13G2 Process Specification, section 2.15 Maximum Current Densities. The DC values are applied to the RMS
# currents of the simulation.

@dataclass(frozen=True)
class LineLimit:
    least: float  # um
    narrow: float  # widest line held to the fixed current, um
    narrow_ma: float
    density: float  # mA/um

    def of(self, width, full):
        """A cut through only part of a conductor, or through one below the least width, is held to the density."""
        if full and self.least - 1e-9 <= width <= self.narrow + 1e-9:
            return self.narrow_ma
        return self.density * width


LINE_LIMITS = {
    "Metal1": LineLimit(0.16, 0.36, 0.36, 1.0),
    "Metal2": LineLimit(0.20, 0.30, 0.6, 2.0),
    "Metal3": LineLimit(0.20, 0.30, 0.6, 2.0),
    "Metal4": LineLimit(0.20, 0.30, 0.6, 2.0),
    "Metal5": LineLimit(0.20, 0.30, 0.6, 2.0),
    "TopMetal1": LineLimit(1.64, 0.0, 0.0, 15.0),
    "TopMetal2": LineLimit(2.0, 0.0, 0.0, 16.0),
}
CUT_LIMITS = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
CUT_PITCH = {"Cont": 0.34, "Via1": 0.41, "Via2": 0.41, "Via3": 0.41, "Via4": 0.41, "TopVia1": 0.84,
             "TopVia2": 1.96}  # um, cut size plus least space
BELOW = {cut: metal for metal, cut in CUTS.items()}
ABOVE = {cut: METALS[METALS.index(metal) + 1] for metal, cut in CUTS.items()}
LAYER_ORDER = METALS + ["Cont"] + list(BELOW)


def read_resistances():
    """Sheet resistance by metal and resistance by cut layer, in ohm."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CheckError("PDK_ROOT is not set")
    path = Path(root) / EXTRACTION
    if not path.is_file():
        raise CheckError(f"no Magic extraction rules at {path}")
    values = {}
    typical = False
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "variants":
            typical = "".join(words[1:]) == TYPICAL
        elif typical and words[0] in ("resist", "contact") and len(words) >= 3:
            try:
                values[words[1]] = float(words[2]) / 1000.0
            except ValueError:
                raise CheckError(f"{path}: no number in '{line.strip()}'")

    missing = [name for name in (*SHEET_NAMES.values(), *CUT_NAMES.values(), *CONTACT_NAMES) if name not in values]
    if missing:
        raise CheckError(f"{path} gives no typical value for {', '.join(missing)}")
    return ({metal: values[name] for metal, name in SHEET_NAMES.items()},
            {cut: values[name] for cut, name in CUT_NAMES.items()})


# GEOMETRY

def region(layout, top, name, datatype=None):
    number, drawn = LAYERS[name]
    index = layout.find_layer(number, drawn if datatype is None else datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def labels(layout, top, name):
    found = []
    for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
        index = layout.find_layer(LAYERS[name][0], datatype)
        if index is not None:
            found += [(text.string, db.Point(text.x, text.y)) for text in db.Texts(top.begin_shapes_rec(index)).each()]
    return found


def by_position(polygon):
    return polygon.bbox().left, polygon.bbox().bottom


def centres(polygons):
    boxes = [polygon.bbox() for polygon in polygons]
    return (np.array([(box.left + box.right) / 2 for box in boxes], float),
            np.array([(box.bottom + box.top) / 2 for box in boxes], float))


def box_distance(box, x, y):
    return math.hypot(max(box.left - x, 0, x - box.right), max(box.bottom - y, 0, y - box.top))


class Shapes:
    """Polygons of one layer, found by point."""

    def __init__(self, polygons):
        self.polygons = list(polygons)
        self.box = np.array([[p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top]
                             for p in self.polygons], float).reshape(-1, 4)
        self.plain = [polygon.is_box() for polygon in self.polygons]

    def locate(self, x, y):
        """Index of the polygon holding each point, edges included, or -1."""
        x, y = np.atleast_1d(np.asarray(x, float)), np.atleast_1d(np.asarray(y, float))
        found = np.full(len(x), -1)
        for index, (left, bottom, right, top) in enumerate(self.box):
            hits = (found < 0) & (x >= left) & (x <= right) & (y >= bottom) & (y <= top)
            if not self.plain[index]:
                for k in np.nonzero(hits)[0]:
                    hits[k] = self.polygons[index].inside(db.Point(round(x[k]), round(y[k])))
            found[hits] = index
        return found


class Units:
    def __init__(self, dbu):
        self.dbu = dbu

    def point(self, x, y):
        return f"({x * self.dbu:.3f}, {y * self.dbu:.3f})"

    def box(self, box):
        return f"{self.point(box.left, box.bottom)} to {self.point(box.right, box.top)} um"


# NETS

class Nets:
    """Conductor nets from Metal1 to TopMetal2, named by their labels."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        below = None
        for name in METALS:
            metal = self.l2n.make_layer(layout.layer(*LAYERS[name]), name)
            self.layers[name] = metal
            self.l2n.connect(metal)
            if below is not None:
                self.l2n.connect(below, metal)
            for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
                text = self.l2n.make_text_layer(layout.layer(LAYERS[name][0], datatype), f"{name}_{datatype}")
                self.l2n.connect(metal, text)
            if name in CUTS:
                below = self.l2n.make_layer(layout.layer(*LAYERS[CUTS[name]]), CUTS[name])
                self.l2n.connect(metal, below)
        self.l2n.extract_netlist()

    def probe(self, layer, polygon):
        net = self.l2n.probe_net(self.layers[layer], interior_point(polygon))
        if net is None:
            return None, ""
        return net.cluster_id, net.name or ""


# CURRENTS FILE

@dataclass
class Record:
    device: str
    model: str
    gate: tuple
    drain: tuple
    source: tuple
    drain_ma: float
    source_ma: float
    gate_ma: float
    drain_wave: np.ndarray  # mA from the net into the terminal, one period
    source_wave: np.ndarray
    gate_wave: np.ndarray


def number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{what} is not a number: {value!r}")
    return float(value)


def point(value, what):
    if not isinstance(value, (list, tuple)) or len(value) != 2:
        raise CheckError(f"{what} is not an [x, y] point: {value!r}")
    return number(value[0], what), number(value[1], what)


def rms(values, axis=-1):
    values = np.asarray(values, float)
    return np.sqrt(np.mean(values * values, axis=axis))


def read_samples(data, path):
    """Samples per period of the waves, or None for a file of RMS currents only."""
    if "samples" not in data:
        return None
    samples = data["samples"]
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < 1:
        raise CheckError(f"{path} gives samples {samples!r}, not a positive integer")
    if "period_s" not in data:
        raise CheckError(f"{path} gives samples but no period_s")
    if number(data["period_s"], f"period_s of {path}") <= 0:
        raise CheckError(f"{path} gives a period_s of {data['period_s']!r}, not a positive time")
    return samples


def read_wave(values, field, key, samples, what):
    if not isinstance(values, list) or len(values) != samples:
        length = len(values) if isinstance(values, list) else "no list of"
        raise CheckError(f"{what}: {key}_wave holds {length} values, not {samples}")
    wave = np.array([number(value, f"{what} {key}_wave") for value in values])
    found = float(rms(wave))
    if abs(found - field) > max(WAVE_TOLERANCE * field, WAVE_FLOOR):
        raise CheckError(f"{what}: {key}_wave has an RMS of {found:.6g} mA, but {key}_ma is {field:.6g} mA")
    return wave


def read_currents(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such currents file: {path}")
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise CheckError(f"cannot read {path} as JSON: {error}")
    if not isinstance(data, dict):
        raise CheckError(f"{path} holds no JSON object")
    missing = [key for key in FILE_KEYS if key not in data]
    if missing:
        raise CheckError(f"{path} has no {', '.join(missing)}")
    if data["unit"] != "mA":
        raise CheckError(f"{path} gives its currents in {data['unit']!r}, not mA")
    if data["cell"] != cell_name:
        raise CheckError(f"{path} is for cell {data['cell']!r}, not {cell_name}")
    if not isinstance(data["fingers"], list) or not data["fingers"]:
        raise CheckError(f"{path} lists no fingers")
    samples = read_samples(data, path)

    records = []
    for index, item in enumerate(data["fingers"]):
        what = f"finger {index} of {path.name}"
        if not isinstance(item, dict):
            raise CheckError(f"{what} is no JSON object")
        missing = [key for key in RECORD_KEYS if key not in item]
        if missing:
            raise CheckError(f"{what} has no {', '.join(missing)}")
        what = f"{what} ({item['device']})"
        if item["model"] not in MODELS:
            raise CheckError(f"{what}: unknown model {item['model']!r}")
        currents = {key: number(item[key], f"{what} {key}") for key in ("drain_ma", "source_ma", "gate_ma")}
        for key, value in currents.items():
            if value < 0:
                raise CheckError(f"{what}: negative {key} {value}")

        # A file of RMS currents only is read as one sample. Drain and gate currents then leave their nets and
        # source currents enter theirs.
        found = [key for key in TERMINALS if f"{key}_wave" in item]
        if samples is None:
            if found:
                raise CheckError(f"{what} has a {found[0]}_wave, but {path.name} gives no samples")
            waves = dict(drain_wave=np.array([currents["drain_ma"]]),
                         source_wave=np.array([-currents["source_ma"]]),
                         gate_wave=np.array([currents["gate_ma"]]))
        else:
            missing = [f"{key}_wave" for key in TERMINALS if key not in found]
            if missing:
                raise CheckError(f"{what} has no {', '.join(missing)}")
            waves = {f"{key}_wave": read_wave(item[f"{key}_wave"], currents[f"{key}_ma"], key, samples, what)
                     for key in TERMINALS}
        records.append(Record(str(item["device"]), item["model"], point(item["gate"], f"{what} gate"),
                              point(item["drain"], f"{what} drain"), point(item["source"], f"{what} source"),
                              **currents, **waves))
    return records, samples or 1


# FINGERS

@dataclass
class Finger:
    gate: db.Box
    thick: bool
    sides: tuple  # diffusion pieces on the two long sides
    poly: int
    record: Record = None
    drain: int = -1
    source: int = -1


class Devices:
    """Gates with their diffusion pieces and contacts, paired with the records of the currents file."""

    def __init__(self, layout, top, metal1):
        self.units, self.dbu, self.metal1 = Units(layout.dbu), layout.dbu, metal1
        activ, gatpoly = region(layout, top, "Activ"), region(layout, top, "GatPoly")
        gates = (gatpoly & activ).merged()
        if gates.is_empty():
            raise CheckError(f"no gate (GatPoly over Activ) in {top.name}")
        self.pieces = Shapes(sorted((activ - gatpoly).merged().each(), key=by_position))
        self.polys = Shapes(gatpoly.merged().each())

        # contacts, with the diffusion piece or poly under each and the Metal1 polygon over it
        contacts = list(region(layout, top, "Cont").merged().each())
        self.contact_x, self.contact_y = centres(contacts)
        self.contact_box = [contact.bbox() for contact in contacts]
        self.contact_metal = metal1.locate(self.contact_x, self.contact_y)
        self.contact_piece = self.pieces.locate(self.contact_x, self.contact_y)
        poly = self.polys.locate(self.contact_x, self.contact_y)
        outside = Shapes(activ.merged().each()).locate(self.contact_x, self.contact_y) < 0
        self.contact_poly = np.where((poly >= 0) & outside, poly, -1)

        thick = {polygon.bbox() for polygon in gates.overlapping(region(layout, top, "ThickGateOx")).each()}
        self.fingers = []
        for polygon in sorted(gates.each(), key=by_position):
            box = polygon.bbox()
            if not polygon.is_box():
                raise CheckError(f"gate at {self.units.box(box)} is not a rectangle")
            centre = box.center()
            if box.height() >= box.width():
                probes = [(box.left - 1, centre.y), (box.right + 1, centre.y)]
            else:
                probes = [(centre.x, box.bottom - 1), (centre.x, box.top + 1)]
            sides = tuple(int(self.pieces.locate(*probe)[0]) for probe in probes)
            if min(sides) < 0:
                raise CheckError(f"gate at {self.units.box(box)} has no diffusion on one of its long sides")
            self.fingers.append(Finger(box, box in thick, sides, int(self.polys.locate(centre.x, centre.y)[0])))

    def match(self, records):
        """Pair every gate with exactly one record and tell its drain from its source."""
        boxes = np.array([[f.gate.left, f.gate.bottom, f.gate.right, f.gate.top] for f in self.fingers], float)
        errors = []
        for record in records:
            x, y = record.gate[0] / self.dbu, record.gate[1] / self.dbu
            hits = np.nonzero((x >= boxes[:, 0] - 1) & (x <= boxes[:, 2] + 1)
                              & (y >= boxes[:, 1] - 1) & (y <= boxes[:, 3] + 1))[0]
            if len(hits) != 1:
                errors.append(f"record {record.device} at ({record.gate[0]:.3f}, {record.gate[1]:.3f}) um "
                              f"lies on {len(hits)} gates")
                continue
            finger = self.fingers[hits[0]]
            if finger.record is not None:
                errors.append(f"gate at {self.units.box(finger.gate)} has the records {finger.record.device} "
                              f"and {record.device}")
                continue
            finger.record = record

        for finger in self.fingers:
            record = finger.record
            where = self.units.box(finger.gate)
            if record is None:
                errors.append(f"gate at {where} has no record")
                continue
            if MODELS[record.model] != finger.thick:
                oxide = "under ThickGateOx" if finger.thick else "outside ThickGateOx"
                errors.append(f"record {record.device} is {record.model}, but its gate at {where} is {oxide}")
            if record.drain_ma == 0 and record.source_ma == 0:
                errors.append(f"record {record.device} of the gate at {where} carries no drain or source current")
            drain, source = self.nearest_side(finger, record.drain), self.nearest_side(finger, record.source)
            if drain is None or source is None or drain == source:
                errors.append(f"record {record.device}: its drain and source points do not fall on the two "
                              f"sides of the gate at {where}")
                continue
            finger.drain, finger.source = finger.sides[drain], finger.sides[source]
        if errors:
            more = f" (and {len(errors) - 1} more)" if len(errors) > 1 else ""
            raise CheckError(errors[0] + more)

    def side_boxes(self, finger, piece):
        """The diffusion piece and its Metal1 line, followed a little way along the gate."""
        box = self.pieces.polygons[piece].bbox()
        reach = round(REACH / self.dbu)
        if finger.gate.height() >= finger.gate.width():
            window = db.Box(box.left, box.bottom - reach, box.right, box.top + reach)
        else:
            window = db.Box(box.left - reach, box.bottom, box.right + reach, box.top)
        boxes = [box]
        for metal in set(self.contact_metal[self.contact_piece == piece]) - {-1}:
            clipped = self.metal1.polygons[metal].bbox() & window
            if not clipped.empty():
                boxes.append(clipped)
        return boxes

    def nearest_side(self, finger, where):
        x, y = where[0] / self.dbu, where[1] / self.dbu
        distances = [min(box_distance(box, x, y) for box in self.side_boxes(finger, piece)) for piece in finger.sides]
        if abs(distances[0] - distances[1]) < 1:
            return None
        return int(np.argmin(distances))


# MESH

def refine(coordinates, step):
    """Grid lines at the coordinates and between them, no further apart than step, with the coarse interval
    that holds each fine one."""
    lengths = np.diff(coordinates)
    parts = np.maximum(1, np.ceil(lengths / step - 1e-9)).astype(int)
    owner = np.repeat(np.arange(len(lengths)), parts)
    index = np.arange(parts.sum()) - np.repeat(np.cumsum(parts) - parts, parts)
    lines = coordinates[owner] + lengths[owner] * index / parts[owner]
    return np.append(lines, coordinates[-1]), owner


class Mesh:
    """Rectangular cells of one merged conductor polygon, on a grid of its own vertex coordinates."""

    def __init__(self, layer, net, polygon, step):
        self.layer, self.net, self.polygon = layer, net, polygon
        edges = list(polygon.each_edge())
        if any(edge.dx() != 0 and edge.dy() != 0 for edge in edges):
            raise CheckError(f"{layer} polygon at {polygon.bbox()} is not rectilinear")
        xs = np.unique([edge.p1.x for edge in edges])
        ys = np.unique([edge.p1.y for edge in edges])

        # even-odd fill of the coarse grid from the vertical edges, holes included
        toggles = np.zeros((len(ys) - 1, len(xs)), np.int32)
        for edge in edges:
            if edge.dx() == 0:
                low, high = sorted((edge.p1.y, edge.p2.y))
                toggles[np.searchsorted(ys, low):np.searchsorted(ys, high), np.searchsorted(xs, edge.p1.x)] += 1
        coarse = (np.cumsum(toggles, axis=1)[:, :-1] % 2).astype(bool)

        self.xs, columns = refine(xs.astype(float), step)
        self.ys, rows = refine(ys.astype(float), step)
        self.inside = coarse[np.ix_(rows, columns)]
        self.width, self.height = np.diff(self.xs), np.diff(self.ys)
        self.node = np.full(self.inside.shape, -1)

    def number(self, first):
        count = int(self.inside.sum())
        self.node[self.inside] = np.arange(first, first + count)
        return first + count

    def find(self, x, y):
        """Node of the cell holding each point, or -1."""
        found = np.full(len(x), -1)
        near = (x >= self.xs[0]) & (x <= self.xs[-1]) & (y >= self.ys[0]) & (y <= self.ys[-1])
        if not near.any():
            return found
        x, y = x[near], y[near]
        column = np.clip(np.searchsorted(self.xs, x, side="right") - 1, 0, len(self.width) - 1)
        row = np.clip(np.searchsorted(self.ys, y, side="right") - 1, 0, len(self.height) - 1)
        nodes = self.node[row, column]

        # a point on a grid line may lie on the cell at its other side
        on_column, on_row = (x == self.xs[column]) & (column > 0), (y == self.ys[row]) & (row > 0)
        for left, below, allowed in ((1, 0, on_column), (0, 1, on_row), (1, 1, on_column & on_row)):
            retry = (nodes < 0) & allowed
            nodes[retry] = self.node[row[retry] - below, column[retry] - left]
        found[near] = nodes
        return found

    def resistors(self, sheet):
        """Node pairs and conductances between neighbouring cells, along x and along y."""
        found = []
        for along_x in (True, False):
            if along_x:
                first, second = self.node[:, :-1], self.node[:, 1:]
                distance = (self.width[:-1] + self.width[1:])[None, :] / 2
                length = self.height[:, None]
            else:
                first, second = self.node[:-1, :], self.node[1:, :]
                distance = (self.height[:-1] + self.height[1:])[:, None] / 2
                length = self.width[None, :]
            valid = (first >= 0) & (second >= 0)
            conductance = np.broadcast_to(length / (sheet * distance), first.shape)
            found.append((first[valid], second[valid], conductance[valid], valid))
        return found


# CROSS-SECTIONS AND ARRAYS

@dataclass
class Section:
    net: int
    layer: str
    width: float  # um
    current: float  # mA
    limit: float  # mA
    full: bool  # from edge to edge of the conductor
    start: tuple  # um
    end: tuple

    @property
    def margin(self):
        return self.limit / self.current if self.current > 0 else math.inf

    @property
    def place(self):
        """Cuts through one line at different points along it share a place."""
        if self.start[0] == self.end[0]:
            return "x", self.start[1], self.end[1]
        return "y", self.start[0], self.end[0]

    def text(self, units):
        return (f"{self.width:.3f} um carries {self.current:.3f} mA, limit {self.limit:.3f} mA, at "
                f"({self.start[0]:.3f}, {self.start[1]:.3f}) to ({self.end[0]:.3f}, {self.end[1]:.3f}) um")


@dataclass
class Array:
    net: int
    layer: str
    count: int
    current: float  # mA
    box: db.Box

    @property
    def limit(self):
        return self.count * CUT_LIMITS[self.layer]

    @property
    def place(self):
        return self.box.left, self.box.bottom

    @property
    def margin(self):
        return self.limit / self.current if self.current > 0 else math.inf

    def text(self, units):
        cuts = "1 cut carries" if self.count == 1 else f"{self.count} cuts carry"
        return f"{cuts} {self.current:.3f} mA, limit {self.limit:.3f} mA, at {units.box(self.box)}"


def runs(qualify, valid):
    """Maximal runs of True down each column, as column, first row and end row, and whether both ends of a run
    meet the edge of the conductor."""
    count = qualify.shape[0]
    padded = np.zeros((count + 2, qualify.shape[1]), np.int8)
    padded[1:-1] = qualify
    change = np.diff(padded, axis=0).T
    line, first = np.nonzero(change == 1)
    _, end = np.nonzero(change == -1)
    closed_first = (first == 0) | ~valid[np.maximum(first - 1, 0), line]
    closed_end = (end == count) | ~valid[np.minimum(end, count - 1), line]
    return line, first, end, closed_first & closed_end


def mesh_sections(mesh, current_x, current_y, rms_x, rms_y, dbu):
    """Cross-sections along the grid lines of one mesh, from the current samples of its resistors along x and
    y and their RMS values."""
    flow_x = np.zeros(mesh.inside.shape)
    flow_x[:, :-1] += rms_x
    flow_x[:, 1:] += rms_x
    flow_x /= 2 * mesh.height[:, None]
    flow_y = np.zeros(mesh.inside.shape)
    flow_y[:-1, :] += rms_y
    flow_y[1:, :] += rms_y
    flow_y /= 2 * mesh.width[None, :]

    # An edge belongs to a cut across its grid line only where the current density in both of its cells runs
    # mainly across that line. This keeps a cut through a bar from running on into a line that leaves it.
    limit = LINE_LIMITS[mesh.layer]
    found = []
    for vertical in (True, False):
        if vertical:
            across = flow_x >= flow_y
            valid = (mesh.node[:, :-1] >= 0) & (mesh.node[:, 1:] >= 0)
            qualify = valid & across[:, :-1] & across[:, 1:]
            lengths, currents = np.broadcast_to(mesh.height[:, None], valid.shape), np.abs(current_x)
            along, position = mesh.ys, mesh.xs
        else:
            across = (flow_y >= flow_x).T
            valid = ((mesh.node[:-1, :] >= 0) & (mesh.node[1:, :] >= 0)).T
            qualify = valid & across[:, :-1] & across[:, 1:]
            lengths, currents = np.broadcast_to(mesh.width[:, None], valid.shape), np.abs(current_y).transpose(1, 0, 2)
            along, position = mesh.xs, mesh.ys
        if not qualify.any():
            continue
        line, first, end, full = runs(qualify, valid)

        # Edges add by the magnitude of their current in each sample, so a cut with current running both ways
        # through it never reads less than either part. The RMS over the samples is taken last.
        summed_length = np.vstack([np.zeros(valid.shape[1]), np.cumsum(np.where(qualify, lengths, 0), axis=0)])
        summed_current = np.zeros((valid.shape[0] + 1,) + currents.shape[1:])
        np.cumsum(np.where(qualify[:, :, None], currents, 0), axis=0, out=summed_current[1:])
        widths = (summed_length[end, line] - summed_length[first, line]) * dbu
        totals = rms(summed_current[end, line] - summed_current[first, line])
        for k in range(len(line)):
            at = position[line[k] + 1] * dbu
            low, high = along[first[k]] * dbu, along[end[k]] * dbu
            start, stop = ((at, low), (at, high)) if vertical else ((low, at), (high, at))
            width = float(widths[k])
            found.append(Section(mesh.net, mesh.layer, width, float(totals[k]), limit.of(width, bool(full[k])),
                                 bool(full[k]), start, stop))
    return found


def cluster(x, y, groups, reach):
    """Cluster number of each point. Points of one group within reach of each other share a cluster."""
    count = len(x)
    pairs = cKDTree(np.column_stack([x, y])).query_pairs(reach, output_type="ndarray")
    pairs = pairs[groups[pairs[:, 0]] == groups[pairs[:, 1]]]
    graph = sparse.coo_matrix((np.ones(len(pairs)), (pairs[:, 0], pairs[:, 1])), shape=(count, count))
    return csgraph.connected_components(graph, directed=False)[1]


def boxes_around(boxes):
    around = db.Box()
    for box in boxes:
        around += box
    return around


# CHECK

@dataclass
class Net:
    key: int
    name: str
    polygons: list = field(default_factory=list)  # (layer, polygon index)
    sinks: list = field(default_factory=list)  # (layer, polygon index, pin polygon)

    @property
    def names(self):
        return {name for name in self.name.split(",") if name}


class Check:
    def __init__(self, path, currents_path, top_name=None, cell_size=CELL_SIZE):
        if not cell_size > 0:
            raise CheckError(f"--cell-size must be positive, not {cell_size}")
        self.sheet, self.cut_resistance = read_resistances()
        self.layout, self.top = read_top(path, top_name, "--top")
        self.top.flatten(-1, True)
        if self.top.bbox().empty():
            raise CheckError(f"cell {self.top.name} is empty")
        self.records, self.samples = read_currents(currents_path, self.top.name)
        self.dbu = self.layout.dbu
        self.units = Units(self.dbu)
        self.step = cell_size / self.dbu
        self.lines, self.findings = [], []

    def label(self, key):
        net = self.nets[key]
        boxes = [self.shapes[layer].polygons[index].bbox() for layer, index in net.polygons]
        corner = self.units.point(min(box.left for box in boxes), min(box.bottom for box in boxes))
        if not net.name:
            return f"net at {corner}"
        if sum(other.name == net.name for other in self.nets.values()) > 1:
            return f"{net.name} at {corner}"
        return net.name

    # CONDUCTORS, NETS AND PINS

    def read_nets(self):
        extracted = Nets(self.layout, self.top)
        self.shapes = {metal: Shapes(region(self.layout, self.top, metal).merged().each()) for metal in METALS}
        self.nets, self.polygon_net = {}, {}
        for metal in METALS:
            keys = []
            for index, polygon in enumerate(self.shapes[metal].polygons):
                key, name = extracted.probe(metal, polygon)
                if key is None:
                    raise CheckError(f"no net found on the {metal} polygon at {self.units.box(polygon.bbox())}")
                self.nets.setdefault(key, Net(key, name)).polygons.append((metal, index))
                keys.append(key)
            self.polygon_net[metal] = np.array(keys, int)

    def read_pins(self):
        """A labelled pin shape is a sink of the net under it. A label of another net on it is an error."""
        self.misplaced, self.pins = [], {}
        for metal in METALS:
            texts = labels(self.layout, self.top, metal)
            drawn = region(self.layout, self.top, metal)
            for pin in region(self.layout, self.top, metal, PIN_DATATYPE).each():
                names = sorted({text for text, where in texts if pin.inside(where)})
                under = set()
                for piece in (drawn & db.Region(pin)).merged().each():
                    spot = interior_point(piece)
                    under.add(int(self.shapes[metal].locate(spot.x, spot.y)[0]))
                for name in names:
                    self.pins.setdefault(name, []).append((metal, pin))
                    for index in sorted(under - {-1}):
                        net = self.nets[self.polygon_net[metal][index]]
                        if name in net.names:
                            net.sinks.append((metal, index, pin))
                        else:
                            self.misplaced.append((name, metal, pin, net.key))

    # INJECTIONS

    def inject(self):
        """Finger currents into the Metal1 over their contacts, as [contact, mA per sample]. A net receives minus
        the wave of each terminal on it, spread evenly over the terminal's contacts."""
        self.devices = devices = Devices(self.layout, self.top, self.shapes["Metal1"])
        devices.match(self.records)
        self.injections = []
        landed = devices.contact_metal >= 0
        for finger in devices.fingers:
            record = finger.record
            where = self.units.box(finger.gate)
            for piece, wave, role in ((finger.drain, record.drain_wave, "drain"),
                                      (finger.source, record.source_wave, "source")):
                members = np.nonzero((devices.contact_piece == piece) & landed)[0]
                if len(members) == 0:
                    self.findings.append(f"finger {record.device} at {where}: its {role} diffusion has no contact "
                                         "under Metal1, so its current cannot be traced")
                    continue
                self.injections += [[member, -wave / len(members)] for member in members]
            members = np.nonzero((devices.contact_poly == finger.poly) & landed)[0]
            if len(members) == 0:
                self.findings.append(f"finger {record.device} at {where}: its gate poly has no contact under "
                                     "Metal1, so its current cannot be traced")
                continue
            distance = [box_distance(finger.gate, devices.contact_x[k], devices.contact_y[k]) for k in members]
            self.injections.append([members[int(np.argmin(distance))], -record.gate_wave])

    def balance(self):
        """A net with finger current is solved if it has a pin, or if it is an inner net whose injections
        nearly balance. What an inner net's injections leave over in a sample flows into its wiring capacitance,
        and the solver spreads it over the net's conductor by area."""
        by_net = {}
        for entry in self.injections:
            key = int(self.polygon_net["Metal1"][self.devices.contact_metal[entry[0]]])
            by_net.setdefault(key, []).append(entry)
        self.carrying = {key for key, entries in by_net.items() if any(np.any(entry[1] != 0) for entry in entries)}
        self.solved = {}
        for key in sorted(self.carrying, key=self.label):
            net, entries, name = self.nets[key], by_net[key], self.label(key)
            if len(net.names) > 1:
                self.findings.append(f"{name}: labels {', '.join(sorted(net.names))} short on one net")
            if net.sinks:
                self.solved[key] = entries
                continue
            elsewhere = [pin for text in net.names for pin in self.pins.get(text, [])]
            if elsewhere:
                metal, pin = elsewhere[0]
                self.findings.append(f"{name}: carries finger current, but its conductors do not reach its "
                                     f"{metal} pin at {self.units.box(pin.bbox())}")
                continue

            waves = np.array([entry[1] for entry in entries])
            imbalance, total = rms(waves.sum(axis=0)), rms(np.abs(waves).sum(axis=0))
            ratio = imbalance / total
            figures = (f"imbalance of {imbalance:.3f} mA RMS is {ratio:.3f} of the {total:.3f} mA RMS sum of its "
                       "absolute injections")
            if ratio > BALANCE:
                self.findings.append(f"{name}: has no pin, and its {figures}, above the limit of {BALANCE}")
                continue
            self.lines.append(f"{name}: inner net, its {figures}")
            self.solved[key] = entries

        for name, metal, pin, key in self.misplaced:
            if key in self.carrying or any(name in self.nets[other].names for other in self.carrying):
                self.findings.append(f"pin {name} on {metal} at {self.units.box(pin.bbox())} lies on the metal of "
                                     f"{self.label(key)}")

    # NETWORK

    def build(self):
        self.meshes, self.mesh_of = [], {}
        count = 0
        for key in self.solved:
            for metal, index in self.nets[key].polygons:
                mesh = Mesh(metal, key, self.shapes[metal].polygons[index], self.step)
                count = mesh.number(count)
                self.mesh_of[(metal, index)] = len(self.meshes)
                self.meshes.append(mesh)
        self.node_count = count
        self.node_mesh = np.repeat(np.arange(len(self.meshes)), [int(m.inside.sum()) for m in self.meshes])
        self.node_net = np.array([mesh.net for mesh in self.meshes], int)[self.node_mesh]
        self.node_area = np.concatenate([np.outer(m.height, m.width)[m.inside] for m in self.meshes])

        first, second, conductance = [], [], []
        self.mesh_edges = []
        edges = 0
        for mesh in self.meshes:
            indices = []
            for a, b, g, valid in mesh.resistors(self.sheet[mesh.layer]):
                index = np.full(valid.shape, -1)
                index[valid] = np.arange(edges, edges + len(a))
                edges += len(a)
                first.append(a)
                second.append(b)
                conductance.append(g)
                indices.append(index)
            self.mesh_edges.append(indices)

        # each cut joins the cells below and above its centre
        self.cuts, self.hanging = {}, {}
        for cut, below in BELOW.items():
            polygons = list(region(self.layout, self.top, cut).merged().each())
            x, y = centres(polygons)
            lower, lower_mesh = self.find_nodes(below, x, y)
            upper, upper_mesh = self.find_nodes(ABOVE[cut], x, y)
            joined = (lower >= 0) & (upper >= 0)
            for hanging in np.nonzero((lower >= 0) != (upper >= 0))[0]:
                mesh = self.meshes[max(lower_mesh[hanging], upper_mesh[hanging])]
                self.hanging.setdefault((mesh.net, cut), []).append(polygons[hanging].bbox())
            count = int(joined.sum())
            first.append(lower[joined])
            second.append(upper[joined])
            conductance.append(np.full(count, 1.0 / self.cut_resistance[cut]))
            self.cuts[cut] = dict(x=x[joined], y=y[joined], edge=np.arange(edges, edges + count),
                                  lower=lower_mesh[joined], upper=upper_mesh[joined],
                                  boxes=[polygon.bbox() for polygon, keep in zip(polygons, joined) if keep])
            edges += count
        self.first, self.second = np.concatenate(first), np.concatenate(second)
        self.conductance = np.concatenate(conductance)

    def report_hanging(self):
        for (key, cut), boxes in self.hanging.items():
            self.findings.append(f"{self.label(key)} {cut}: {len(boxes)} cuts without metal of the net at their "
                                 f"centre on one side are left out of the network, the first at "
                                 f"{self.units.box(boxes[0])}")

    def find_nodes(self, metal, x, y):
        nodes, owners = np.full(len(x), -1), np.full(len(x), -1)
        for index, mesh in enumerate(self.meshes):
            box = mesh.polygon.bbox()
            if mesh.layer != metal:
                continue
            near = (nodes < 0) & (x >= box.left) & (x <= box.right) & (y >= box.bottom) & (y <= box.top)
            if not near.any():
                continue
            found = mesh.find(x[near], y[near])
            hits = np.nonzero(near)[0][found >= 0]
            nodes[hits] = found[found >= 0]
            owners[hits] = index
        return nodes, owners

    def sink_nodes(self, key):
        """Cells under the pins of a net. A pin on the cell boundary is connected at that edge only."""
        bbox = self.top.bbox()
        nodes = []
        for metal, index, pin in self.nets[key].sinks:
            mesh = self.meshes[self.mesh_of[(metal, index)]]
            box = pin.bbox()
            middle_x = (mesh.xs[:-1] + mesh.xs[1:]) / 2
            middle_y = (mesh.ys[:-1] + mesh.ys[1:]) / 2
            if pin.is_box():
                held = (((middle_y >= box.bottom) & (middle_y <= box.top))[:, None]
                        & ((middle_x >= box.left) & (middle_x <= box.right))[None, :])
            else:
                held = np.array([[pin.inside(db.Point(round(x), round(y))) for x in middle_x] for y in middle_y])
            held &= mesh.inside
            if not held.any():
                held = mesh.inside & ((mesh.ys[:-1] < box.top) & (mesh.ys[1:] > box.bottom))[:, None] \
                    & ((mesh.xs[:-1] < box.right) & (mesh.xs[1:] > box.left))[None, :]
            rows, columns = np.nonzero(held)
            if len(rows) == 0:
                continue
            edges = []
            if box.left <= bbox.left:
                edges.append(columns == columns.min())
            if box.right >= bbox.right:
                edges.append(columns == columns.max())
            if box.bottom <= bbox.bottom:
                edges.append(rows == rows.min())
            if box.top >= bbox.top:
                edges.append(rows == rows.max())
            if edges:
                keep = np.logical_or.reduce(edges)
                rows, columns = rows[keep], columns[keep]
            nodes.append(mesh.node[rows, columns])
        return np.concatenate(nodes) if nodes else np.zeros(0, int)

    def solve(self):
        """Node voltages for every sample at once, and from them the current of every resistor and cut, in mA
        with one column per sample."""
        count = self.node_count
        injection = np.zeros((count, self.samples))
        fixed = np.zeros(count, bool)
        references = {}
        devices = self.devices
        for key, entries in self.solved.items():
            members = np.array([entry[0] for entry in entries], int)
            nodes, _ = self.find_nodes("Metal1", devices.contact_x[members], devices.contact_y[members])
            if np.any(nodes < 0):
                raise CheckError(f"a contact of {self.label(key)} lies outside the Metal1 mesh")
            np.add.at(injection, nodes, np.array([entry[1] for entry in entries]))
            if self.nets[key].sinks:
                sinks = self.sink_nodes(key)
            else:
                sinks = references[key] = nodes[:1]
            if len(sinks) == 0:
                raise CheckError(f"the pins of {self.label(key)} cover no cell of its mesh")
            fixed[sinks] = True

        graph = sparse.coo_matrix((self.conductance, (self.first, self.second)), shape=(count, count)).tocsr()
        graph = graph + graph.T
        laplacian = sparse.diags(np.asarray(graph.sum(axis=1)).ravel()) - graph

        # every piece of conductor needs a node of fixed potential, or the network is singular
        parts, part = csgraph.connected_components(graph, directed=False)
        anchored = np.zeros(parts, bool)
        anchored[part[fixed]] = True
        for loose in np.nonzero(~anchored)[0]:
            members = np.nonzero(part == loose)[0]
            if np.any(injection[members] != 0):
                mesh = self.meshes[self.node_mesh[members[0]]]
                self.findings.append(f"{self.label(mesh.net)}: {mesh.layer} at {self.units.box(mesh.polygon.bbox())} "
                                     "carries finger current but is not joined to the pin of its net")
                injection[members] = 0
            fixed[members[0]] = True

        # wiring capacitance of inner nets
        for key, reference in references.items():
            cells = np.nonzero((self.node_net == key) & (part == part[reference[0]]))[0]
            share = self.node_area[cells] / self.node_area[cells].sum()
            injection[cells] -= np.outer(share, injection[cells].sum(axis=0))

        free = ~fixed
        right = injection[free]
        del injection
        voltage = np.zeros((count, self.samples))
        if free.any():
            voltage[free] = splu(laplacian[free][:, free].tocsc()).solve(right)
        del right

        # Form the resistor currents through an incidence matrix, so no further array of their size is made.
        edges = len(self.conductance)
        incidence = sparse.csr_matrix((np.r_[np.ones(edges), -np.ones(edges)],
                                       (np.r_[np.arange(edges), np.arange(edges)], np.r_[self.first, self.second])),
                                      shape=(edges, count))
        self.current = incidence @ voltage
        del voltage
        self.current *= self.conductance[:, None]
        self.rms_current = np.sqrt(np.einsum("ij,ij->i", self.current, self.current) / self.samples)

    def sections(self):
        found = []
        for mesh, edges in zip(self.meshes, self.mesh_edges):
            currents, flows = [], []
            for index in edges:
                valid = index >= 0
                current = np.zeros(index.shape + (self.samples,))
                current[valid] = self.current[index[valid]]
                flow = np.zeros(index.shape)
                flow[valid] = self.rms_current[index[valid]]
                currents.append(current)
                flows.append(flow)
            found += mesh_sections(mesh, *currents, *flows, self.dbu)
        return found

    def arrays(self):
        found = []
        for cut, data in self.cuts.items():
            if len(data["x"]) == 0:
                continue
            groups = data["lower"] * len(self.meshes) + data["upper"]
            numbers = cluster(data["x"], data["y"], groups, 2 * CUT_PITCH[cut] / self.dbu)
            currents = np.abs(self.current[data["edge"]])
            for number in np.unique(numbers):
                members = np.nonzero(numbers == number)[0]
                found.append(Array(self.meshes[data["lower"][members[0]]].net, cut, len(members),
                                   float(rms(currents[members].sum(axis=0))),
                                   boxes_around(data["boxes"][m] for m in members)))

        # contacts of one diffusion piece, and clusters of poly contacts
        devices = self.devices
        landed = devices.contact_metal >= 0
        carried = {}
        for key, entries in self.solved.items():
            for member, current in entries:
                carried.setdefault(member, [key, 0.0])[1] += current
        pieces = {}
        for member, (key, current) in carried.items():
            if devices.contact_piece[member] >= 0:
                pieces.setdefault((key, devices.contact_piece[member]), []).append(current)
        for (key, piece), currents in pieces.items():
            members = np.nonzero((devices.contact_piece == piece) & landed)[0]
            found.append(Array(key, "Cont", len(members), float(rms(sum(currents))),
                               boxes_around(devices.contact_box[m] for m in members)))

        on_poly = np.nonzero((devices.contact_poly >= 0) & landed)[0]
        if len(on_poly):
            groups = devices.contact_poly[on_poly] * (len(self.shapes["Metal1"].polygons) + 1) \
                + devices.contact_metal[on_poly]
            numbers = cluster(devices.contact_x[on_poly], devices.contact_y[on_poly], groups,
                              2 * CUT_PITCH["Cont"] / self.dbu)
            for number in np.unique(numbers):
                members = on_poly[numbers == number]
                currents = [carried[m] for m in members if m in carried]
                if currents:
                    found.append(Array(currents[0][0], "Cont", len(members), float(rms(sum(c[1] for c in currents))),
                                       boxes_around(devices.contact_box[m] for m in members)))
        return found

    # REPORT

    def summarize(self, items):
        """A margin line for each net and layer, and at most one finding each for a limit and a least width."""
        grouped = {}
        for item in items:
            grouped.setdefault((item.net, item.layer), []).append(item)
        over, narrow = [], []
        for key in self.solved:
            name = self.label(key)
            for layer in LAYER_ORDER:
                group = grouped.get((key, layer))
                if not group:
                    continue
                worst = min(group, key=lambda item: (item.margin, -item.current))
                kind = "cut array" if isinstance(worst, Array) else "cross-section"
                if worst.current > NOISE:
                    self.lines.append(f"{name} {layer}: least margin {worst.margin:.2f}, {worst.text(self.units)}")
                else:
                    self.lines.append(f"{name} {layer}: no current through any {kind}")
                failing = [item for item in group if item.current > item.limit * (1 + 1e-9)]
                if failing:
                    places = len({item.place for item in failing} - {worst.place})
                    others = f" ({places} more places above their limits)" if places else ""
                    over.append(f"{name} {layer}: {kind} over its limit, {worst.text(self.units)}{others}")
                if layer in LINE_LIMITS:
                    thin = [item for item in group if item.full and item.width < LINE_LIMITS[layer].least - 1e-9]
                    if thin:
                        item = min(thin, key=lambda item: item.width)
                        places = len({other.place for other in thin} - {item.place})
                        others = f" ({places} more places)" if places else ""
                        narrow.append(f"{name} {layer}: {item.width:.3f} um wide at ({item.start[0]:.3f}, "
                                      f"{item.start[1]:.3f}) um, below the least width of "
                                      f"{LINE_LIMITS[layer].least} um{others}")
        return over + narrow

    def run(self):
        self.read_nets()
        self.read_pins()
        self.inject()
        self.balance()
        findings = []
        if self.solved:
            self.build()
            self.report_hanging()
            self.solve()
            findings = self.summarize(self.sections() + self.arrays())
        findings += self.findings
        quiet = [net for key, net in self.nets.items() if key not in self.carrying]
        if quiet:
            names = ", ".join(sorted({net.name or "unnamed" for net in quiet}))
            count = "1 net carries" if len(quiet) == 1 else f"{len(quiet)} nets carry"
            self.lines.append(f"{count} no finger current and is not solved: {names}" if len(quiet) == 1
                              else f"{count} no finger current and are not solved: {names}")
        if not self.carrying:
            raise CheckError("no net carries finger current")
        return self.lines + findings, len(findings)


def add_arguments(parser):
    parser.add_argument("gds", help="layout to check (GDS or OASIS)")
    parser.add_argument("currents", help="RMS currents of every finger (JSON)")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    parser.add_argument("--cell-size", type=float, default=CELL_SIZE,
                        help=f"longest side of a mesh cell in um (default {CELL_SIZE})")


def main(args):
    return report(NAME, lambda: Check(args.gds, args.currents, args.top, args.cell_size).run())
