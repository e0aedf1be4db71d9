import math

import klayout.db as db

from .kit import (DBU, DENSITY_SOURCE, METAL_RULES, METALS, MIN_AREA, SHEET_RESISTANCE, TEXT_DATATYPE, layer,
                  line_limit_ma, snap, units)
from .mos import MosArray
from .primitive import Device, Primitive, rect
from .quantities import Count, Param, ParamError
from .rings import NWELL_TIE_ENCLOSURE, GuardRing, isolated_nest
from .strap import Strap
from .viastack import ViaStack

ARCHITECTURE = "pa_core architecture note, section Driver"
DESIGN_NOTE = "pa_driver design note, section Sizing"
# A narrower finger leaves the Metal1 under the Via1 of its source and drain lines below the least area.
LEAST_FINGER = round(math.ceil(MIN_AREA["Metal1"] / MosArray.M1_LINE / 0.01 - 1e-9) * 0.01, 2)
FINGER_AREA = (f"SG13G2 Layout Rules, M1.d: a finger under {LEAST_FINGER:g} um leaves its {MosArray.M1_LINE:g} um "
               f"Metal1 line under {MIN_AREA['Metal1']:g} um2")
SUPPLY_WIDTH = "SG13G2 Layout Rules, TM1.a"
GATE_LENGTH = "SG13G2 Layout Rules, section 5.8 GatPoly (Gat.a1)"
STAGE_CURRENTS = ("nmos", "pmos", "nmos_gate", "pmos_gate", "output")
LINE_TOPS = ("Metal2", "Metal3", "Metal4")


# TAPER

def stage_count(load, first, fanout):
    """Stages that bring the first-stage input capacitance up to the load at the target fanout."""
    if not (load > 0 and first > 0 and fanout > 1):
        raise ValueError(f"taper needs positive capacitances and a fanout above 1, not {load}, {first}, {fanout}")
    if load <= first:
        raise ValueError(f"load of {load} is no larger than the first-stage input of {first}")
    return math.ceil(math.log(load / first) / math.log(fanout) - 1e-9)


def stage_fanout(load, first, stages):
    return (load / first) ** (1 / stages)


def _grid(value, step=0.01):
    return round(round(value / step) * step, 3)


class LineExitError(ParamError):
    pass


def inverter(name, nmos, pmos, finger_max, length, currents=None, line_top="Metal2", line_exit=0.0):
    """An Inverter of about the given widths (um), split into equal fingers no wider than finger_max for the NMOS.

    An inner source or drain line serves two fingers, so fingers are added until every line carries its current.
    """
    fingers = max(1, math.ceil(nmos / finger_max - 1e-9))
    while True:
        values = dict(fingers=fingers, nmos_finger=f"{_grid(nmos / fingers)} um",
                      pmos_finger=f"{_grid(pmos / fingers)} um", length=f"{length} um", line_top=line_top,
                      line_exit=f"{line_exit} um")
        for key, value in (currents or {}).items():
            values[f"{key}_current"] = f"{value:.4f} mA"
        try:
            return Inverter(name=name, **values)
        except LineExitError:
            fingers += 1


# INVERTER

class Inverter(Primitive):
    """One driver stage: an NMOS and a PMOS array with equal finger counts, gates fed from the left column."""

    ports = ("IN", "OUT", "VDDD", "VSS")

    fingers = Count(min=1, max=200)
    nmos_finger = Param("um", min=LEAST_FINGER, max=10, grid=0.01, source=FINGER_AREA)
    pmos_finger = Param("um", min=LEAST_FINGER, max=20, grid=0.01, source=FINGER_AREA)
    length = Param("um", min=0.13, max=0.13, grid=0.01, default="0.13 um", source=GATE_LENGTH)
    nmos_current = Param("mA", min=0, max=100, default="0 mA", source=DENSITY_SOURCE)  # RMS drain current
    pmos_current = Param("mA", min=0, max=100, default="0 mA", source=DENSITY_SOURCE)
    nmos_gate_current = Param("mA", min=0, max=50, default="0 mA", source=DENSITY_SOURCE)
    pmos_gate_current = Param("mA", min=0, max=50, default="0 mA", source=DENSITY_SOURCE)
    output_current = Param("mA", min=0, max=100, default="0 mA", source=DENSITY_SOURCE)
    line_top = Param(None, choices=LINE_TOPS, default="Metal2")  # every line and its exit from Metal2 up to this
    # 0 keeps flush lines that leave at their own width; above 0 the lines are staggered and widen over this
    # length inside the finger and on out to their bars
    line_exit = Param("um", min=0, max=5, grid=0.005, default="0 um")

    # SPACINGS (um)
    GATE_EDGE = 0.25    # Activ edge to the Metal1 gate bar, as MosArray draws it
    BAR_GAP = 0.6       # gate bar to the output bar
    LINE_GAP = 0.5      # line end to a bar of another net
    COLUMN_GAP = 0.5    # column to the Activ of the arrays
    COLUMN_MIN = 1.0
    OVERLAP = 0.2       # line into its bar
    CUT_INSET = 0.4     # input column cuts to the abutting output column, V2.b1 across the two arrays

    def __init__(self, name=None, **values):
        super().__init__(name, **values)
        self.nmos = self._array("n", "sg13_lv_nmos", "nmos_finger", "nmos_current", "nmos_gate_current")
        self.pmos = self._array("p", "sg13_lv_pmos", "pmos_finger", "pmos_current", "pmos_gate_current")
        self.frame = self.own_frame()

    def _array(self, suffix, model, finger, current, gate_current):
        # MosArray halves the gate current for a bar fed from both ends, and this bar is fed from one.
        gate = self.value(gate_current, "mA")
        bar = max(0.6, Strap.needed_width("Metal1", gate))
        values = dict(name=f"{self.name}_{suffix}", model=model, finger_width=f"{self.um(finger)} um",
                      length=f"{self.um('length')} um", fingers=self.fingers, gate_bar=f"{bar} um",
                      gate_current=f"{2 * gate} mA", line_top=self.line_top)
        if self.staggered():
            values.update(line_ends="staggered", down_lines="drain", exit_length=f"{self.um('line_exit')} um")
        bare = MosArray(**values)

        # a flush line leaves at its own width, the narrowest part of the line, so it is checked first
        line = self.value(current, "mA") * (2 if self.fingers > 1 else 1) / self.fingers
        if not self.staggered():
            widths = {metal: bare.line_widths()[metal] for metal in bare.layers[1:]}
            conductance = {metal: width / SHEET_RESISTANCE[metal] for metal, width in widths.items()}
            for metal, width in widths.items():
                share = line * conductance[metal] / sum(conductance.values())
                limit = line_limit_ma(metal, width)
                if share > limit + 1e-9:
                    raise LineExitError(f"Inverter {self.name}: a {model} line leaves its finger on {width} um of "
                                        f"{metal} with {share:.3f} mA, above {limit:.3f} mA ({DENSITY_SOURCE})")

        # with the exits widened, the finger, its far end or its cuts may be the part that cannot carry the line
        try:
            return MosArray(current=f"{self.value(current, 'mA')} mA", **values)
        except ParamError as error:
            raise LineExitError(f"Inverter {self.name}: {error}") from error

    def staggered(self):
        return self.um("line_exit") > 0

    def exit_width(self, array):
        """Width of every layer of a line from the Activ edge to its bar."""
        return array.exit_width() if self.staggered() else array.line_widths()["Metal2"]

    # NETLIST

    def width(self, device):
        return _grid(self.um(f"{device}_finger") * self.fingers)

    def device_params(self, device):
        return {"w": f"{self.width(device):g}u", "l": f"{self.um('length'):g}u", "ng": self.fingers}

    def devices(self, prefix="", nets=None):
        nets = nets or {port: port for port in self.ports}
        return [
            Device(f"{prefix}N", "sg13_lv_nmos", {"d": nets["OUT"], "g": nets["IN"], "s": nets["VSS"],
                                                   "b": nets["VSS"]}, self.device_params("nmos")),
            Device(f"{prefix}P", "sg13_lv_pmos", {"d": nets["OUT"], "g": nets["IN"], "s": nets["VDDD"],
                                                   "b": nets["VDDD"]}, self.device_params("pmos")),
        ]

    # FLOORPLAN

    def bar_height(self, device):
        return max(self.COLUMN_MIN, Strap.needed_width("Metal2", self.value(f"{device}_current", "mA")))

    def input_column(self):
        current = self.value("nmos_gate_current", "mA") + self.value("pmos_gate_current", "mA")
        return max(self.COLUMN_MIN, Strap.needed_width("Metal3", current))

    def output_column(self):
        return max(self.COLUMN_MIN, Strap.needed_width("Metal3", self.value("output_current", "mA")))

    def array_x(self):
        return snap(self.input_column() + self.COLUMN_GAP)

    def output_x(self):
        return snap(self.array_x() + self.nmos.active_width() + self.COLUMN_GAP)

    def cell_width(self):
        return snap(self.output_x() + self.output_column())

    def own_frame(self):
        """Heights this stage needs; a chain draws every stage in the largest of each."""
        return dict(nmos_depth=self.um("nmos_finger"), nmos_gate=self.nmos.um("gate_bar"),
                    nmos_out=self.bar_height("nmos"), well_gap=2.0, pmos_out=self.bar_height("pmos"),
                    pmos_gate=self.pmos.um("gate_bar"), pmos_height=self.um("pmos_finger"))

    def rows(self):
        """Y coordinates of the stage, with the NMOS Activ ending at 0 on its gate side."""
        frame = self.frame
        rows = {}
        rows["vss_top"] = snap(-(frame["nmos_depth"] + self.LINE_GAP))
        rows["nmos_out"] = snap(self.GATE_EDGE + frame["nmos_gate"] + self.BAR_GAP)
        rows["nmos_out_top"] = snap(rows["nmos_out"] + frame["nmos_out"])
        rows["pmos_out"] = snap(rows["nmos_out_top"] + frame["well_gap"])
        rows["pmos_out_top"] = snap(rows["pmos_out"] + frame["pmos_out"])
        rows["pmos"] = snap(rows["pmos_out_top"] + self.BAR_GAP + frame["pmos_gate"] + self.GATE_EDGE)
        rows["vdd_bottom"] = snap(rows["pmos"] + frame["pmos_height"] + self.LINE_GAP)
        return rows

    # LAYOUT

    def draw(self, layout, cell):
        rows = self.rows()
        x0 = self.array_x()
        nmos_cell = self.nmos.layout(layout)
        pmos_cell = self.pmos.layout(layout)
        # the NMOS is mirrored so that its gate bar faces the PMOS
        cell.insert(db.CellInstArray(nmos_cell.cell_index(), db.Trans(db.Trans.M0, db.Vector(units(x0), 0))))
        cell.insert(db.CellInstArray(pmos_cell.cell_index(),
                                     db.Trans(db.Vector(units(x0), units(rows["pmos"])))))
        self.draw_lines(cell, x0, rows)
        self.draw_gates(cell, x0, rows)
        self.draw_output(cell, x0, rows)

    def draw_lines(self, cell, x0, rows):
        # a staggered exit starts at the Activ edge, where the widened part inside the finger ends
        inside = 0.0 if self.staggered() else self.OVERLAP
        nmos_top, pmos_bottom = 0.0, rows["pmos"]
        nmos_bottom = -self.um("nmos_finger")
        pmos_top = rows["pmos"] + self.um("pmos_finger")
        for array, drain_span, source_span in (
                (self.nmos, (nmos_top - inside, rows["nmos_out"] + self.OVERLAP),
                 (rows["vss_top"] - self.OVERLAP, nmos_bottom + inside)),
                (self.pmos, (rows["pmos_out_top"] - self.OVERLAP, pmos_bottom + inside),
                 (pmos_top - inside, rows["vdd_bottom"] + self.OVERLAP))):
            half = self.exit_width(array) / 2
            for lines, (low, high) in ((array.drain_lines(), drain_span), (array.source_lines(), source_span)):
                for index in lines:
                    centre = x0 + array.line_x(index)
                    for metal in array.layers[1:]:
                        rect(cell, metal, snap(centre - half), snap(low), snap(centre + half), snap(high))

    def gate_bar_rows(self, rows):
        nmos = self.nmos.gate_bar_box()
        pmos = self.pmos.gate_bar_box()
        return ((-nmos[3], -nmos[1]), (rows["pmos"] + pmos[1], rows["pmos"] + pmos[3]))

    def draw_gates(self, cell, x0, rows):
        column = self.input_column()
        nmos_rows, pmos_rows = self.gate_bar_rows(rows)
        for array, (low, high), key in ((self.nmos, nmos_rows, "nmos"), (self.pmos, pmos_rows, "pmos")):
            left = x0 + array.gate_bar_box()[0]
            rect(cell, "Metal1", 0, low, snap(left + 0.1), high)
            ViaStack(bottom="Metal1", top="Metal2", width=f"{column} um", height=f"{snap(high - low)} um",
                     current=f"{self.value(f'{key}_gate_current', 'mA')} mA").draw_at(cell, 0, low)
        # The cuts keep clear of the left edge, where the column meets the output column of the stage before.
        low, high = nmos_rows[0], pmos_rows[1]
        current = self.value("nmos_gate_current", "mA") + self.value("pmos_gate_current", "mA")
        for metal in ("Metal2", "Metal3"):
            rect(cell, metal, 0, low, column, high)
        ViaStack(bottom="Metal2", top="Metal3", width=f"{snap(column - self.CUT_INSET)} um",
                 height=f"{snap(high - low)} um", current=f"{current} mA").draw_at(cell, self.CUT_INSET, low)

    def draw_output(self, cell, x0, rows):
        right = self.cell_width()
        xo = self.output_x()
        for array, low, high in ((self.nmos, rows["nmos_out"], rows["nmos_out"] + self.bar_height("nmos")),
                                 (self.pmos, rows["pmos_out_top"] - self.bar_height("pmos"), rows["pmos_out_top"])):
            first = x0 + array.line_x(array.drain_lines()[0]) - self.exit_width(array) / 2
            for metal in array.layers[1:]:
                rect(cell, metal, snap(first), snap(low), right, snap(high))
        low, high = rows["nmos_out"], rows["pmos_out_top"]
        top = METALS[max(METALS.index("Metal3"), METALS.index(self.line_top))]
        ViaStack(bottom="Metal2", top=top, width=f"{snap(right - xo)} um", height=f"{snap(high - low)} um",
                 current=f"{self.value('output_current', 'mA')} mA").draw_at(cell, xo, low)


# TAPERED DRIVER

SIDES = {"P": ("INP", "GP"), "N": ("INN", "GN")}


class TaperedDriver(Primitive):
    """Two equal inverter chains, INP to GP and INN to GN, tapered from a small first stage to the switch gate."""

    ports = ("INP", "INN", "GP", "GN", "VDDD", "VSS")

    load_capacitance = Param("pF", min=0.01, max=20, source=DESIGN_NOTE)  # measured by the switch gate bench
    input_capacitance = Param("fF", min=0.1, max=1000, source=DESIGN_NOTE)
    fanout_target = Param(None, min=3, max=4, default=3.5, source=ARCHITECTURE)
    first_nmos_width = Param("um", min=LEAST_FINGER, max=10, grid=0.01, default="2 um", source=FINGER_AREA)
    ratio = Param(None, min=1, max=3, default=2, source=DESIGN_NOTE)  # PMOS to NMOS before the last stage
    last_ratio = Param(None, min=1, max=3, source=DESIGN_NOTE)
    finger_max = Param("um", min=LEAST_FINGER, max=10, grid=0.01, default="2 um", source=FINGER_AREA)  # NMOS finger
    length = Param("um", min=0.13, max=0.13, grid=0.01, default="0.13 um", source=GATE_LENGTH)
    current_margin = Param(None, min=1, max=4, default=1.5, source=DESIGN_NOTE)  # over the measured RMS currents
    line_top = Param(None, choices=LINE_TOPS, default="Metal2")  # as Inverter
    line_exit = Param("um", min=0, max=5, grid=0.005, default="0 um")

    # SPACINGS (um)
    AXIS_GAP = 2.0        # between the two chains
    WELL_MARGIN = 0.6     # NMOS Activ and gate bars to the p-well tap opening
    NWELL_TO_PLATE = 2.2  # NBL.d, PWell between nBuLay and NWell
    NTAP_WIDTH = 0.3
    SUPPLY_MIN = 2.0      # supply bars hold one TopVia1 row with its enclosure
    STRAP_GAP = 0.5       # isolation ring strap to the source bar
    # Ring ties carry the displacement current of the output drain junctions. Taken as a sixth of the 12.6 mA
    # output current, since the junctions are about half of the last stage's 0.4 pF input, a sixth of the load.
    WELL_CURRENT = "2 mA"

    def __init__(self, name=None, currents=None, **values):
        super().__init__(name, **values)
        load = self.value("load_capacitance", "fF")
        first = self.value("input_capacitance", "fF")
        try:
            self.stages = stage_count(load, first, self.fanout_target)
        except ValueError as error:
            raise ParamError(f"TaperedDriver.load_capacitance: {error}")
        self.fanout = stage_fanout(load, first, self.stages)
        self.currents = currents
        if currents is not None:
            if len(currents) != self.stages:
                raise ParamError(f"TaperedDriver: {len(currents)} stage currents for {self.stages} stages")
            for index, stage in enumerate(currents):
                missing = [key for key in STAGE_CURRENTS if key not in stage]
                if missing:
                    raise ParamError(f"TaperedDriver: stage {index + 1} has no {', '.join(missing)} current")
        self.inverters = [self._stage(index) for index in range(self.stages)]
        self.check_supply_width()

    # SIZING

    def stage_widths(self, index):
        """NMOS and PMOS widths of stage `index` before the finger split."""
        first = self.um("first_nmos_width") * (1 + self.ratio)
        total = first * self.fanout ** index
        ratio = self.last_ratio if index == self.stages - 1 else self.ratio
        nmos = total / (1 + ratio)
        return nmos, total - nmos

    def stage_current(self, index, name):
        return self.currents[index][name] * self.current_margin

    def _stage(self, index):
        nmos, pmos = self.stage_widths(index)
        currents = None
        if self.currents is not None:
            currents = {key: self.stage_current(index, key) for key in STAGE_CURRENTS}
        try:
            return inverter(f"{self.name}_stage{index + 1}", nmos, pmos, self.um("finger_max"), self.um("length"),
                            currents, self.line_top, self.um("line_exit"))
        except ParamError as error:
            raise ParamError(f"TaperedDriver {self.name}: stage {index + 1} of {nmos:.3f} um NMOS and {pmos:.3f} um "
                             f"PMOS cannot be drawn: {error}") from error

    def first_stage(self):
        return self.inverters[0]

    def check_supply_width(self):
        # a one-stage driver has supply stacks only as wide as its arrays
        x1, x2 = self.supply_span()
        least = METAL_RULES["TopMetal1"]["width"]
        if snap(x2 - x1) < least - 1e-9:
            raise ParamError(f"TaperedDriver {self.name}: the supply stacks between the input and output columns are "
                             f"{snap(x2 - x1):g} um wide, below the {least:g} um of TopMetal1 ({SUPPLY_WIDTH}). More "
                             "NMOS fingers (a smaller finger_max) or a second stage widen them.")

    # NETLIST

    def stage_net(self, side, index):
        """Output net of stage `index` of one chain; the last is the switch gate."""
        gate = SIDES[side][1]
        return gate if index == self.stages - 1 else f"{gate}{index + 1}"

    def chain_devices(self, side):
        found = []
        for index, stage in enumerate(self.inverters):
            source = SIDES[side][0] if index == 0 else self.stage_net(side, index - 1)
            nets = {"IN": source, "OUT": self.stage_net(side, index), "VDDD": "VDDD", "VSS": "VSS"}
            found += stage.devices(prefix=f"{side}{index + 1}", nets=nets)
        return found

    def devices(self):
        return self.chain_devices("P") + self.chain_devices("N")

    def stage_nets(self):
        return [self.stage_net(side, index) for side in SIDES for index in range(self.stages)]

    # FLOORPLAN

    def supply_current(self, device):
        """Design current of one supply bar: every stage of both chains."""
        return 2 * sum(self.stage_current(index, device) for index in range(self.stages))

    def ring_rise(self):
        """Height of the nest rings above the p-well tap opening, to the outer edge of the nBuLay plate."""
        probe = isolated_nest("10 um", "10 um", name="probe")
        isolation, offset = probe.rings[1]
        return isolation.outer.moved(offset).top - probe.inner.top

    def stage_positions(self):
        """Left and right edge of every stage along a chain."""
        positions = []
        x = 0.0
        for stage in self.inverters:
            positions.append((x, snap(x + stage.cell_width())))
            x = snap(x + stage.cell_width())
        return positions

    def supply_span(self):
        """Left and right edge of the supply stacks along a chain, between its rising columns."""
        positions = self.stage_positions()
        first, last = self.inverters[0], self.inverters[-1]
        return (snap(positions[0][0] + first.array_x()),
                snap(positions[-1][0] + last.output_x() - last.COLUMN_GAP))

    def frame(self):
        frames = [stage.own_frame() for stage in self.inverters]
        merged = {key: max(frame[key] for frame in frames) for key in frames[0]}
        ntap_rise = NWELL_TIE_ENCLOSURE * 2 + self.NTAP_WIDTH
        merged["well_gap"] = snap(self.WELL_MARGIN + self.ring_rise() + self.NWELL_TO_PLATE + ntap_rise)
        return merged

    # LAYOUT

    def draw(self, layout, cell):
        if self.currents is None:
            raise ParamError(f"TaperedDriver {self.name}: no stage currents, so no strap can be sized")
        frame = self.frame()
        for stage in self.inverters:
            stage.frame = frame
        rows = self.inverters[0].rows()
        chain, positions = self.draw_chain(layout, rows)
        width = positions[-1][1]
        half = self.AXIS_GAP / 2
        cell.insert(db.CellInstArray(chain.cell_index(), db.Trans(db.Vector(units(-half - width), 0))))
        cell.insert(db.CellInstArray(chain.cell_index(), db.Trans(db.Trans.M90, db.Vector(units(half + width), 0))))
        self.geometry = dict(rows=rows, positions=positions, width=width)

        opening = self.draw_nest(layout, cell, rows, width)
        ntap = self.draw_pmos_well(layout, cell, rows, opening)
        self.draw_supplies(layout, cell, rows, opening, ntap)
        self.draw_pins(cell, rows, positions, width)

        # move the cell to the origin for LEF
        shift = db.Trans(-cell.bbox().left, -cell.bbox().bottom)
        cell.transform(shift)
        for pin in self.pins:
            pin.box = pin.box.transformed(shift)
        self.geometry["shift"] = (shift.disp.x * DBU, shift.disp.y * DBU)

    def draw_chain(self, layout, rows):
        chain = layout.create_cell(f"{self.name}_chain")
        positions = self.stage_positions()
        for stage, (x, _) in zip(self.inverters, positions):
            stage_cell = stage.layout(layout)
            chain.insert(db.CellInstArray(stage_cell.cell_index(), db.Trans(db.Vector(units(x), 0))))

        # input and gate columns rise on Metal3 alone through the supply bar to the top edge
        top = self.supply_rows(rows)["vdd"][1]
        first, last = self.inverters[0], self.inverters[-1]
        pmos_gate_top = first.gate_bar_rows(rows)[1][1]
        rect(chain, "Metal3", 0, pmos_gate_top - 0.2, first.input_column(), top)
        left = positions[-1][0] + last.output_x()
        rect(chain, "Metal3", left, rows["pmos_out_top"] - 0.2, positions[-1][1], top)

        # supply stacks between the two rising columns
        x1, x2 = self.supply_span()
        supplies = self.supply_rows(rows)
        for device, (low, high) in (("nmos", supplies["vss"]), ("pmos", supplies["vdd"])):
            current = self.supply_current(device) / 2
            ViaStack(bottom="Metal2", top="TopMetal1", width=f"{snap(x2 - x1)} um",
                     height=f"{snap(high - low)} um", current=f"{current} mA").draw_at(chain, x1, low)
        return chain, positions

    def supply_rows(self, rows):
        vss = max(self.SUPPLY_MIN, Strap.needed_width("TopMetal1", self.supply_current("nmos")))
        vdd = max(self.SUPPLY_MIN, Strap.needed_width("TopMetal1", self.supply_current("pmos")))
        # the VDDD bar also covers the top side of the ntap ring
        ntap_top = self.NTAP_TOP + 2 * NWELL_TIE_ENCLOSURE + self.NTAP_WIDTH
        vdd = max(vdd, ntap_top)
        return {"vss": (snap(rows["vss_top"] - vss), rows["vss_top"]),
                "vdd": (rows["vdd_bottom"], snap(rows["vdd_bottom"] + vdd))}

    NTAP_TOP = 0.3  # ntap ring opening above the VDDD bar's lower edge

    def draw_nest(self, layout, cell, rows, width):
        margin = self.WELL_MARGIN
        left = -self.AXIS_GAP / 2 - width - margin
        bottom = snap(-self.inverters[0].frame["nmos_depth"] - margin)
        top = snap(rows["nmos_out_top"] + margin)
        opening = db.DBox(left, bottom, -left, top)
        nest = isolated_nest(f"{snap(opening.width())} um", f"{snap(opening.height())} um", well_net="VSS",
                             name=f"{self.name}_ring")
        nest_cell = layout.create_cell(f"{self.name}_nest")
        nest.place(nest_cell)
        cell.insert(db.CellInstArray(nest_cell.cell_index(),
                                     db.Trans(db.Vector(units(opening.left), units(opening.bottom)))))
        self.nest = nest
        self.opening = opening
        return opening

    def nest_box(self, ring_index, attribute):
        ring, offset = self.nest.rings[ring_index]
        return getattr(ring, attribute).moved(offset).moved(db.DVector(self.opening.left, self.opening.bottom))

    def draw_pmos_well(self, layout, cell, rows, opening):
        iso_top = self.nest_box(1, "outer").top
        enclosure = NWELL_TIE_ENCLOSURE
        bottom = snap(iso_top + self.NWELL_TO_PLATE + 2 * enclosure + self.NTAP_WIDTH)
        top = snap(rows["vdd_bottom"] + self.NTAP_TOP)
        ring = GuardRing(name=f"{self.name}_ntap", kind="ntap", inner_width=f"{snap(opening.width())} um",
                         inner_height=f"{snap(top - bottom)} um", ring_width=f"{self.NTAP_WIDTH} um", net="VDDD")
        ring_cell = ring.layout(layout)
        cell.insert(db.CellInstArray(ring_cell.cell_index(),
                                     db.Trans(db.Vector(units(opening.left), units(bottom)))))
        outer = ring.outer.moved(db.DVector(opening.left, bottom))
        rect(cell, "NWell", outer.left, outer.bottom, outer.right, outer.top)
        self.ntap = ring
        return ring.tap_outer.moved(db.DVector(opening.left, bottom))

    def draw_supplies(self, layout, cell, rows, opening, ntap):
        supplies = self.supply_rows(rows)
        substrate = self.nest_box(0, "tap_outer")
        edge_left, edge_right = substrate.left, substrate.right

        # source bar over the bottom sides of the p-well and substrate rings
        vss_low, vss_high = supplies["vss"]
        vss_low = min(vss_low, substrate.bottom)
        for metal in ("Metal2",):
            rect(cell, metal, edge_left, vss_low, edge_right, vss_high)
        rect(cell, "TopMetal1", edge_left, supplies["vss"][0], edge_right, supplies["vss"][1])
        for index in (0, 2):
            ring, _ = self.nest.rings[index]
            tap = self.nest_box(index, "tap_outer")
            ViaStack(bottom="Metal1", top="Metal2", width=f"{snap(tap.width())} um",
                     height=f"{ring.um('ring_width')} um", current=self.WELL_CURRENT).draw_at(cell, tap.left, tap.bottom)

        # supply bar over the top side of the ntap ring
        vdd_low, vdd_high = supplies["vdd"]
        rect(cell, "Metal2", edge_left, vdd_low, edge_right, vdd_high)
        rect(cell, "TopMetal1", edge_left, vdd_low, edge_right, vdd_high)
        ViaStack(bottom="Metal1", top="Metal2", width=f"{snap(ntap.width())} um",
                 height=f"{self.NTAP_WIDTH} um", current=self.WELL_CURRENT).draw_at(cell, ntap.left, snap(ntap.top - self.NTAP_WIDTH))

        # isolation ring up to the supply bar at both sides
        isolation, _ = self.nest.rings[1]
        tap = self.nest_box(1, "tap_outer")
        strip = snap(isolation.um("ring_width") - 2 * NWELL_TIE_ENCLOSURE)
        low = snap(vss_high + self.STRAP_GAP)
        high = snap(tap.top - strip)
        for x in (tap.left, tap.right - strip):
            ViaStack(bottom="Metal1", top="Metal2", width=f"{strip} um",
                     height=f"{snap(high - low)} um", current=self.WELL_CURRENT).draw_at(cell, snap(x), low)
            rect(cell, "Metal2", snap(x), low, snap(x + strip), vdd_high)

        self.supply_boxes = {"VSS": db.DBox(edge_left, supplies["vss"][0], edge_right, supplies["vss"][1]),
                             "VDDD": db.DBox(edge_left, vdd_low, edge_right, vdd_high)}

    def draw_pins(self, cell, rows, positions, width):
        half = self.AXIS_GAP / 2
        top = self.supply_rows(rows)["vdd"][1]
        first, last = self.inverters[0], self.inverters[-1]
        column_in = (0.0, first.input_column())
        column_out = (positions[-1][0] + last.output_x(), positions[-1][1])
        for side, mirror in (("P", False), ("N", True)):
            def place(x1, x2):
                left, right = -half - width + x1, -half - width + x2
                if mirror:
                    left, right = -right, -left
                return snap(left), snap(right)

            source, gate = SIDES[side]
            for net, (x1, x2), direction in ((source, column_in, "INPUT"), (gate, column_out, "OUTPUT")):
                left, right = place(x1, x2)
                self.add_pin(cell, net, "Metal3", db.DBox(left, top - 1.0, right, top).to_itype(DBU), direction)

            # inner stage nets are labelled on their columns for probing
            middle = snap((rows["nmos_out_top"] + rows["pmos_out"]) / 2)
            for index in range(self.stages - 1):
                edge = positions[index][1]
                left, right = place(edge - 0.1, edge + 0.1)
                text = db.Text(self.stage_net(side, index), db.Trans(db.Vector(units((left + right) / 2),
                                                                                 units(middle))))
                cell.shapes(layer(cell.layout(), "Metal3", TEXT_DATATYPE)).insert(text)

        for net, use in (("VSS", "GROUND"), ("VDDD", "POWER")):
            self.add_pin(cell, net, "TopMetal1", self.supply_boxes[net].to_itype(DBU), use=use)
