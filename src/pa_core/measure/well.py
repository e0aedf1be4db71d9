import argparse
import functools
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pa_core.measure import extracted
from pa_core.measure.extracted import NetlistError, net_of
from pa_core.measure.simulator import (SimulationError, corner_libraries, corner_table, ngspice, read_raw,
                                       spiceinit)

ROOT = Path(__file__).resolve().parents[3]
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"
RUNS = ROOT / "build" / "well"

F0 = 1.84e9
PERIOD = 1 / F0
STEPS = 256
CYCLES = 60
KEPT = 20
RLOAD = 200.0
Q_TANK = 30.0
CORNERS = ("tt", "ss_hot", "ff_cold")

# rppd, heads included, at res_typ: R = (HEAD + SHEET * l) * 2 um / w, fitted to the kit model at 2 um
RPPD_HEAD = 35.1
RPPD_SHEET = 129.2e6  # ohm per m of length at 2 um width
RPPD_WIDTH = 2e-6
# Max. Current Density IMRPPD, SG13G2 Process Specification Rev. 1.2, section 2.8 Rppd
RPPD_DENSITY = 1.2e-3 / 1e-6  # A per m of width
MIM_DENSITY = 1.5e-15 / 1e-12  # F per m2, cap_cmim square plates as in the study decks
# diffusion lengths of the kit's sg13_hv_nmos subcircuit, outer and shared
DIFFUSION_OUTER = 0.34e-6
DIFFUSION_SHARED = 0.38e-6

# isolated p-well of one cascode, the layout estimate of the study
BOX_WIDTH = 16e-6
BOX_LENGTH = 62e-6

# wiring of the drawn switch these figures were extracted for
DRAWN_SWITCH = 800e-6
DRAWN_CASCODE = 500e-6


class WellError(RuntimeError):
    pass


# EXTRACTED WIRING
SHARED = {"VCAS": "vcas", "VSS": "vss", "VDDD": "vddd"}


def node_classes(netlist):
    """Lumped class of every net: out, x1 and g per side, and the shared supplies."""
    groups, side, cascodes = extracted.switch_groups(netlist)
    classes = dict(SHARED)
    for label in "pn":
        classes["OUT" + label.upper()] = "out" + label
        classes["G" + label.upper()] = "g" + label
    for label, devices in side.items():
        for net in {net_of(node) for device in devices for node in extracted.channel_nodes(device)} - {"VSS"}:
            if classes.setdefault(net, "x1" + label) != "x1" + label:
                raise NetlistError("switch node %s is shared by both sides" % net)
    # extracted drains and sources come in either order
    for device in cascodes:
        ends = {classes.get(net_of(node)) for node in extracted.channel_nodes(device)}
        if not ends & {"outp", "outn"}:
            raise NetlistError("cascode %s reaches no output" % device.name)
    return classes


def lumped_capacitance(netlist):
    """Capacitance between every pair of classes, summed over the extracted capacitors."""
    classes = node_classes(netlist)
    lumped = {}
    for capacitor in netlist.capacitances:
        ends = []
        for node in (capacitor.a, capacitor.b):
            net = "VSS" if node == "0" else net_of(node)
            if net not in classes:
                raise NetlistError("%s sits on net %s, which is no net of the switching core" % (capacitor.name, net))
            ends.append(classes[net])
        if capacitor.value < 0:
            raise NetlistError("%s is negative" % capacitor.name)
        if ends[0] != ends[1]:
            pair = tuple(sorted(ends))
            lumped[pair] = lumped.get(pair, 0.0) + capacitor.value
    if not lumped:
        raise NetlistError("no wiring capacitance between the nets of %s" % netlist.name)
    return lumped


def strap_resistance(netlist):
    """Series strap of each side: output, switch node, source and gate, in ohm."""
    values = dict(extracted.measure(netlist)[0])
    straps = {}
    for label in "pn":
        units = [value for key, value in values.items() if key.startswith("rnode_%s_" % label)]
        if not units:
            raise NetlistError("no switch node on side %s" % label)
        straps[label] = {
            "out": values["rstrap_out%s_ohm" % label],
            "node": 1 / sum(1 / value for value in units),
            "vss": values["rstrap_vss_%s_ohm" % label],
            "gate": values["rstrap_g%s_ohm" % label],
        }
    return straps


@dataclass(frozen=True)
class Wiring:
    capacitance: dict
    straps: dict
    source: str = ""

    def scaled(self, switch_width, cascode_width):
        """Estimate for other widths: output wiring with the cascode, gates with the switch, switch node with both."""
        cascode = cascode_width / DRAWN_CASCODE
        switch = switch_width / DRAWN_SWITCH
        factors = {"out": cascode, "g": switch, "x1": (cascode + switch) / 2}

        def factor(pair):
            found = [factors[name.rstrip("pn")] for name in pair if name.rstrip("pn") in factors]
            return max(found) if found else 1.0

        return {pair: value * factor(pair) for pair, value in self.capacitance.items()}


def read_wiring(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise NetlistError("cannot read %s: %s" % (path, error))
    netlist = extracted.parse_netlist(text)
    return Wiring(lumped_capacitance(netlist), strap_resistance(netlist), str(path))


# CORNERS
def corners(path=LIMITS):
    found = corner_table(path, WellError)
    for name, corner in found.items():
        if "vddh" not in corner:
            raise WellError("corner %s has no vddh" % name)
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise WellError("%s holds no corner %s" % (path, " ".join(missing)))
    return found


def corner_include(corner):
    lines = ["* corner %s, from the specification" % corner["name"], *corner_libraries(corner),
             ".param vdd=%g vddh=%g" % (corner["vdd"], corner["vddh"]),
             ".temp %g" % corner["temp"]]
    return "\n".join(lines) + "\n"


# OPERATING POINT
def rppd_resistance(length, width=RPPD_WIDTH):
    return (RPPD_HEAD + RPPD_SHEET * length) * RPPD_WIDTH / width


def rppd_length(resistance, width=RPPD_WIDTH):
    length = (resistance * width / RPPD_WIDTH - RPPD_HEAD) / RPPD_SHEET
    if length <= 0:
        raise WellError("no rppd of %g ohm at %g um width" % (resistance, width * 1e6))
    return length


@dataclass(frozen=True)
class Point:
    switch_width: float = 800e-6
    cascode_width: float = 500e-6
    coupling: float = 1.15e-12
    upper_length: float = 12.08e-6  # well to cascode source
    lower_length: float = 14.82e-6  # well to VSS, 0 for none
    resistor_width: float = RPPD_WIDTH
    tank_inductance: float = 12e-9
    tank_capacitance: float = 0.0
    vcas: float = 1.76
    vpa: float = 1.2
    mismatch: float = 0.0  # P well raised by a positive value, N side as drawn
    edge: float = 25e-12
    clamp_units: int = 0  # schottky_nbl1 units of 1 um by 0.3 um, rows of 10
    box_width: float = BOX_WIDTH
    box_length: float = BOX_LENGTH
    junction: float = 0.0  # linear capacitor from each well to VDDH in place of the isolbox, 0 for the isolbox
    steps: int = STEPS  # largest time step, per period

    def side(self, label):
        """Upper and lower rppd length and coupling of one side, with the mismatch on side P."""
        if label == "n" or not self.mismatch:
            return self.upper_length, self.lower_length, self.coupling
        shift = self.mismatch
        upper = rppd_length(rppd_resistance(self.upper_length, self.resistor_width) * (1 - shift), self.resistor_width)
        lower = 0.0
        if self.lower_length:
            lower = rppd_length(rppd_resistance(self.lower_length, self.resistor_width) * (1 + shift),
                                self.resistor_width)
        return upper, lower, self.coupling * (1 + shift)


def check_point(point):
    if not (100e-6 <= point.switch_width <= 2000e-6 and 100e-6 <= point.cascode_width <= 2000e-6):
        raise WellError("device widths out of range: %g and %g um" % (point.switch_width * 1e6,
                                                                      point.cascode_width * 1e6))
    if not 0.05e-12 <= point.coupling <= 5e-12:
        raise WellError("coupling %g pF out of range" % (point.coupling * 1e12))
    if point.upper_length <= 0 or point.lower_length < 0:
        raise WellError("rppd lengths must be positive")
    if not 1e-9 <= point.tank_inductance <= 50e-9 or point.tank_capacitance < 0:
        raise WellError("tank out of range")
    if not 0 <= point.vcas <= 3.0 or not 0 < point.vpa <= 1.5:
        raise WellError("VCAS %g V or VPA %g V out of range" % (point.vcas, point.vpa))
    if abs(point.mismatch) > 0.5:
        raise WellError("mismatch %g out of range" % point.mismatch)
    if not 0 <= point.junction <= 10e-12:
        raise WellError("well junction %g pF out of range" % (point.junction * 1e12))
    if not 32 <= point.steps <= 2048:
        raise WellError("%d steps per period out of range" % point.steps)


# DECK
def finger_diffusion(width, fingers):
    """Source and drain area and perimeter of one finger: the kit's totals for the whole device over its fingers."""
    finger = width / fingers
    if fingers % 2:
        inner = (fingers - 1) / 2
        area = finger * (DIFFUSION_OUTER + inner * DIFFUSION_SHARED)
        perimeter = 2 * (finger * (inner + 1) + DIFFUSION_OUTER + inner * DIFFUSION_SHARED)
        return area / fingers, area / fingers, perimeter / fingers, perimeter / fingers
    inner = (fingers - 2) / 2
    source_area = finger * (2 * DIFFUSION_OUTER + inner * DIFFUSION_SHARED)
    drain_area = finger * DIFFUSION_SHARED / 2 * fingers
    source_perimeter = 2 * (finger * (2 + inner) + 2 * DIFFUSION_OUTER + inner * DIFFUSION_SHARED)
    drain_perimeter = (finger + DIFFUSION_SHARED) * fingers
    return (source_area / fingers, drain_area / fingers, source_perimeter / fingers, drain_perimeter / fingers)


def cascode_lines(side, drain, source, bulk, width, fingers):
    """One sg13_hv_nmos per finger, as the drawn switch extracts.

    The kit's HV model adds its 35 ohm gate offset (rgo) once per instance whatever the finger count, so a single
    instance of 50 fingers would put about 36 ohm between VCAS and the cascode gate instead of 1.5 ohm.
    """
    source_area, drain_area, source_perimeter, drain_perimeter = finger_diffusion(width, fingers)
    return ["XM2%s_%d %s vcas %s %s sg13_hv_nmos w=%.6gu l=0.45u ng=1 as=%.6gp ad=%.6gp ps=%.6gu pd=%.6gu" % (
        side, index, drain, source, bulk, width / fingers * 1e6, source_area * 1e12, drain_area * 1e12,
        source_perimeter * 1e6, drain_perimeter * 1e6) for index in range(fingers)]


def side_nodes(label, wiring):
    """Pin and device nodes of one side; without wiring the straps are shorts."""
    nodes = {"out": "out" + label, "drain": "d" + label, "cascode_source": "c" + label, "switch_drain": "x" + label,
             "source": "s" + label, "gate": "g" + label, "drive": "gd" + label, "well": "w" + label}
    if wiring is None:
        nodes.update(drain=nodes["out"], cascode_source=nodes["switch_drain"], source="0", gate=nodes["drive"])
    return nodes


def class_node(name, wiring):
    """Deck node of a lumped class: device side of each strap, supplies as they are."""
    shared = {"vcas": "vcas", "vss": "0", "vddd": "vddd"}
    if name in shared:
        return shared[name]
    role = {"out": "drain", "x1": "switch_drain", "g": "gate"}[name[:-1]]
    return side_nodes(name[-1], wiring)[role]


@functools.lru_cache(maxsize=None)
def finger_counts(switch_um, cascode_um):
    """Fingers of switch and cascode as the switching pair's builder draws these widths."""
    from pa_core import sizing

    switch, cascode = sizing.widest_fingers(sizing.switch_builder(switch_um, cascode_um), switch_um, cascode_um)
    return round(switch_um / switch), round(cascode_um / cascode)


def devices(point, wiring=None):
    """Name, model, drain, gate, source and bulk of every transistor of the deck."""
    found = []
    for label in "pn":
        nodes = side_nodes(label, wiring)
        found.append(("xm1" + label, "sg13_lv_nmos", nodes["switch_drain"], nodes["gate"], nodes["source"], "0"))
        found.append(("xm2" + label, "sg13_hv_nmos", nodes["drain"], "vcas", nodes["cascode_source"], nodes["well"]))
    return found


def deck(point, wiring=None, title="pa_core switching core with the cascode well network"):
    check_point(point)
    lines = [title, "", ".include corner.inc", "",
             "* OPERATING POINT",
             ".param f0=%.6g per={1/f0} tr=%.6g" % (F0, point.edge),
             ".param vpa=%.6g vcas=%.6g" % (point.vpa, point.vcas), "",
             "* DRIVE AND SUPPLIES",
             "VGP gdp 0 PULSE(0 {vdd} 0 {tr} {tr} {per/2-tr} {per})",
             "VGN gdn 0 PULSE(0 {vdd} {per/2} {tr} {tr} {per/2-tr} {per})",
             "VPA vpa 0 PWL(0 0 {10*per} {vpa})",
             "VCAS vcas 0 {vcas}",
             "VDDH vddh 0 {vddh}",
             "VDDD vddd 0 {vdd}"]
    saves = ["v(vpa)", "i(vpa)", "v(vcas)", "v(vddh)"]
    counts = finger_counts(round(point.switch_width * 1e6, 4), round(point.cascode_width * 1e6, 4))
    for label in "pn":
        nodes = side_nodes(label, wiring)
        upper, lower, coupling = point.side(label)
        side = label.upper()
        plate = np.sqrt(coupling / MIM_DENSITY)
        lines += ["", "* SIDE " + side,
                  "XM1%s %s %s %s 0 sg13_lv_nmos w=%.6gu l=0.13u ng=%d" % (
                      side, nodes["switch_drain"], nodes["gate"], nodes["source"], point.switch_width * 1e6,
                      counts[0]),
                  *cascode_lines(side, nodes["drain"], nodes["cascode_source"], nodes["well"], point.cascode_width,
                                 counts[1]),
                  "XRW%s %s ru%s 0 rppd w=%.6gu l=%.6gu" % (side, nodes["well"], label, point.resistor_width * 1e6,
                                                           upper * 1e6),
                  "VRU%s ru%s %s 0" % (side, label, nodes["cascode_source"]),
                  "XCW%s %s %s cap_cmim w=%.6gu l=%.6gu" % (side, nodes["drain"], nodes["well"], plate * 1e6,
                                                           plate * 1e6),
                  "XIW%s %s vddh 0 isolbox w=%.6gu l=%.6gu" % (side, nodes["well"], point.box_width * 1e6,
                                                              point.box_length * 1e6)
                  if not point.junction else "CIW%s %s vddh %.6g" % (side, nodes["well"], point.junction)]
        if lower:
            lines += ["XRG%s %s rl%s 0 rppd w=%.6gu l=%.6gu" % (side, nodes["well"], label, point.resistor_width * 1e6,
                                                               lower * 1e6),
                      "VRL%s rl%s 0 0" % (side, label)]
            saves.append("i(vrl%s)" % label)
        if point.clamp_units:
            lines += ["XDW%s %s %s sub%s schottky_nbl1 Nx=%d Ny=10" % (side, nodes["well"], nodes["cascode_source"],
                                                                       label, point.clamp_units // 10),
                      "VSUB%s sub%s 0 0" % (side, label)]
            saves.append("i(vsub%s)" % label)
        if wiring is not None:
            straps = wiring.straps[label]
            lines += ["RSO%s %s %s %.6g" % (side, nodes["out"], nodes["drain"], straps["out"]),
                      "RSX%s %s %s %.6g" % (side, nodes["cascode_source"], nodes["switch_drain"], straps["node"]),
                      "RSS%s %s 0 %.6g" % (side, nodes["source"], straps["vss"]),
                      "RSG%s %s %s %.6g" % (side, nodes["drive"], nodes["gate"], straps["gate"])]
        saves += ["v(%s)" % node for node in dict.fromkeys(nodes.values()) if node != "0"]
        saves.append("i(vru%s)" % label)
    if wiring is not None:
        lines += ["", "* EXTRACTED WIRING, LUMPED (%s)" % (wiring.source or "extracted netlist")]
        for number, (pair, value) in enumerate(sorted(wiring.scaled(point.switch_width, point.cascode_width).items())):
            lines.append("CW%d %s %s %.6g" % (number, class_node(pair[0], wiring), class_node(pair[1], wiring), value))
    omega = 2 * np.pi * F0
    lines += ["", "* OFF-DIE TANK AND LOAD",
              "L1P vpa l1p %.6g" % (point.tank_inductance / 2),
              "R1P l1p outp %.6g" % (omega * point.tank_inductance / 2 / Q_TANK),
              "L1N vpa l1n %.6g" % (point.tank_inductance / 2),
              "R1N l1n outn %.6g" % (omega * point.tank_inductance / 2 / Q_TANK)]
    if point.tank_capacitance:
        lines += ["CT outp ct1 %.6g" % point.tank_capacitance,
                  "RCT ct1 outn %.6g" % (1 / (omega * point.tank_capacitance * Q_TANK))]
    lines += ["RL outp outn %g" % RLOAD, "",
              "* The kit's isolation diode gives a false operating point with the wells floating.",
              ".nodeset v(wp)=0 v(wn)=0", "",
              ".tran {per/%d} {%d*per} 0 {per/%d}" % (point.steps, CYCLES, point.steps), "",
              ".control", "set num_threads=1", "set filetype=binary",
              "save " + " ".join(dict.fromkeys(saves)), "run", "write run.raw", "quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


# FIGURES
@dataclass
class Peak:
    value: float = 0.0
    where: str = ""
    cycle: float = 0.0


def kept_mean(values, time):
    window = time >= (CYCLES - KEPT) * PERIOD - 1e-15
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return integrate(values[window], time[window]) / (time[window][-1] - time[window][0])


def kept_rms(values, time):
    return float(np.sqrt(kept_mean(values ** 2, time)))


def device_peaks(wave, transistors):
    """Worst terminal, bulk and junction voltages over the whole run, by the study's definitions."""
    time = wave["time"]
    peaks = {key: Peak() for key in ("lv_peak", "hv_bulk", "hv_terminal", "junction", "iso_forward")}

    def node(name):
        if name == "0":
            return np.zeros_like(time)
        key = "v(%s)" % name
        if key not in wave:
            raise WellError("no %s in the run" % key)
        return wave[key]

    def keep(key, values, where):
        index = int(np.argmax(values))
        if values[index] > peaks[key].value:
            peaks[key] = Peak(float(values[index]), where, float(time[index] / PERIOD))

    for name, model, drain, gate, source, bulk in transistors:
        d, g, s, b = node(drain), node(gate), node(source), node(bulk)
        pairs = {"vgs": g - s, "vgd": g - d, "vgb": g - b, "vds": d - s, "vdb": d - b, "vsb": s - b}
        if model == "sg13_lv_nmos":
            groups = {"lv_peak": pairs}
        elif model == "sg13_hv_nmos":
            groups = {"hv_bulk": {key: pairs[key] for key in ("vdb", "vsb")},
                      "hv_terminal": {key: pairs[key] for key in ("vgs", "vgd", "vgb", "vds")}}
            if bulk != "0":
                keep("iso_forward", np.clip(b - node("vddh"), 0, None), "%s well" % name)
        else:
            raise WellError("unknown model %s" % model)
        for key, members in groups.items():
            for pair, values in members.items():
                keep(key, np.abs(values), "%s %s" % (name, pair))
        # n+ drain and source over their p-well
        keep("junction", np.clip(b - d, 0, None), "%s bd" % name)
        keep("junction", np.clip(b - s, 0, None), "%s bs" % name)
    return peaks


def power(wave):
    """Fundamental output power and mean VPA power over the last 20 cycles."""
    time = wave["time"]
    start = (CYCLES - KEPT) * PERIOD
    if time[-1] < CYCLES * PERIOD * (1 - 1e-6):
        raise WellError("the run stops at cycle %.2f of %d" % (time[-1] / PERIOD, CYCLES))
    grid = start + np.arange(KEPT * STEPS) * PERIOD / STEPS
    differential = np.interp(grid, time, wave["v(outp)"] - wave["v(outn)"])
    amplitude = 2 * abs(np.fft.rfft(differential)[KEPT]) / (KEPT * STEPS)
    p_out = amplitude ** 2 / (2 * RLOAD)
    p_dc = kept_mean(-wave["v(vpa)"] * wave["i(vpa)"], time)
    if not p_dc > 0:
        raise WellError("VPA delivers no power")
    return p_out, p_dc


def evaluate(wave, point, wiring=None):
    p_out, p_dc = power(wave)
    figures = {"pout_dbm": 10 * np.log10(p_out / 1e-3), "drain_eff_pct": 100 * p_out / p_dc, "pdc_mw": 1e3 * p_dc}
    for key, peak in device_peaks(wave, devices(point, wiring)).items():
        figures[key + "_v"] = peak.value
        figures[key + "_at"] = peak.where
        figures[key + "_cycle"] = peak.cycle

    # divider currents, worse side
    time = wave["time"]
    for role, prefix in (("upper", "i(vru"), ("lower", "i(vrl")):
        currents = [wave[prefix + label + ")"] for label in "pn" if prefix + label + ")" in wave]
        if currents:
            figures[role + "_rms_ma"] = 1e3 * max(kept_rms(current, time) for current in currents)
            figures[role + "_peak_ma"] = 1e3 * max(float(np.max(np.abs(current))) for current in currents)
    substrate = [wave["i(vsub%s)" % label] for label in "pn" if "i(vsub%s)" % label in wave]
    if substrate:
        figures["substrate_mean_ua"] = 1e6 * float(kept_mean(sum(substrate), time))
    figures["drain_peak_v"] = float(max(np.max(wave["v(outp)"]), np.max(wave["v(outn)"])))
    return figures


def rppd_current_limit(width=RPPD_WIDTH):
    return RPPD_DENSITY * width


# RUN
def simulate(point, corner_name, folder, wiring=None, limits=LIMITS, keep_raw=False):
    corner = corners(limits)
    if corner_name not in corner:
        raise WellError("no corner %s in %s" % (corner_name, limits))
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "deck.cir").write_text(deck(point, wiring))
    (folder / "corner.inc").write_text(corner_include(corner[corner_name]))
    shutil.copy(spiceinit(WellError), folder / ".spiceinit")
    _, wall = ngspice(folder, "deck.cir", error=WellError)
    wave = read_raw(folder / "run.raw", axis="time", error=WellError)
    figures = evaluate(wave, point, wiring)
    figures["sim_s"] = wall
    if not keep_raw:
        (folder / "run.raw").unlink()
    return figures


# COMMAND LINE
OPTIONS = {
    "switch_width": ("--switch-width", "um", 1e-6),
    "cascode_width": ("--cascode-width", "um", 1e-6),
    "coupling": ("--coupling", "pF", 1e-12),
    "upper_length": ("--upper-length", "um", 1e-6),
    "lower_length": ("--lower-length", "um", 1e-6),
    "resistor_width": ("--resistor-width", "um", 1e-6),
    "tank_inductance": ("--tank-l", "nH", 1e-9),
    "tank_capacitance": ("--tank-c", "pF", 1e-12),
    "vcas": ("--vcas", "V", 1.0),
    "vpa": ("--vpa", "V", 1.0),
    "mismatch": ("--mismatch", "fraction", 1.0),
    "edge": ("--edge", "ps", 1e-12),
    "clamp_units": ("--clamp-units", "units", 1),
    "junction": ("--junction-pf", "pF, linear capacitor in place of the isolbox", 1e-12),
    "steps": ("--steps", "per period", 1),
}
INTEGERS = ("clamp_units", "steps")


def command(point, corner, wiring_path="build/extracted/pa_switch.spice", run=None):
    """The command line that repeats one run."""
    words = ["python3 -m pa_core.measure.well", "--corner", corner]
    default = Point()
    for key, (flag, _, scale) in OPTIONS.items():
        value = getattr(point, key)
        if value != getattr(default, key):
            words += [flag, "%d" % value if key in INTEGERS else "%.6g" % (value / scale)]
    words += ["--wiring", str(wiring_path)] if wiring_path else ["--schematic"]
    if run:
        words += ["--run", str(run)]
    return " ".join(words)


def point_from_args(args):
    values = {}
    for key, (flag, _, scale) in OPTIONS.items():
        value = getattr(args, key)
        if value is not None:
            values[key] = int(value) if key in INTEGERS else value * scale
    return Point(**values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.well",
                                     description="one transient of the switching core with the cascode well network")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    for key, (flag, unit, _) in OPTIONS.items():
        parser.add_argument(flag, dest=key, type=int if key in INTEGERS else float, help=unit)
    wiring = parser.add_mutually_exclusive_group(required=True)
    wiring.add_argument("--wiring", type=Path, help="extracted pa_switch netlist to lump per side")
    wiring.add_argument("--schematic", action="store_true", help="no wiring")
    parser.add_argument("--run", type=Path, help="run folder, default build/well/one_CORNER")
    parser.add_argument("--deck", action="store_true", help="print the deck and run nothing")
    args = parser.parse_args(argv)
    try:
        point = point_from_args(args)
        layout = None if args.schematic else read_wiring(args.wiring)
        if args.deck:
            sys.stdout.write(deck(point, layout))
            return 0
        figures = simulate(point, args.corner, args.run or RUNS / ("one_" + args.corner), layout)
    except (NetlistError, WellError, SimulationError, OSError) as error:
        print("well: %s" % error, file=sys.stderr)
        return 2
    for key, value in figures.items():
        print("%s = %s" % (key, "%.4f" % value if isinstance(value, float) else value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
