import argparse
import math
import re
import shlex
import shutil
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench, driver, simulator, well
from .extracted import CASCODE, NetlistError, logical_lines, parse_netlist

ROOT = Path(__file__).resolve().parents[3]
DECK = ROOT / "benches" / "assembled_tran.sp"
EXTRACTED = ROOT / "build" / "extracted"
RAW = "assembled.raw"
TIMEOUT = 3600
CMIM_DENSITY = 1.5e-15  # F/um2, the square MIM of the cascode bulk study

# INSTANCES OF THE DECK, in the order of their ports
SWITCH_NODES = ("outp", "outn", "gp", "gn", "vcas", "0", "vddd", "wellp", "welln", "swp", "swn")
TAPS = ("most", "other", "split")
DRIVER_NODES = ("inp", "inn", "gp", "gn", "vddd_drv", "0")
BIAS_NODES = ("vcas", "vddh", "vddd", "0")
INSTANCES = {"xsw": ("pa_switch", SWITCH_NODES), "xdrv": ("pa_driver", DRIVER_NODES), "xbias": ("pa_bias", BIAS_NODES)}
WELLS = {"p": ("OUTP", "WELLP"), "n": ("OUTN", "WELLN")}

# VOLTAGE ROWS, per device type and limit class of the specification
LV = ("sg13_lv_nmos", "sg13_lv_pmos")
PMOS = ("sg13_lv_pmos",)
PAIRS = {"vgs": ("g", "s"), "vgd": ("g", "d"), "vgb": ("g", "b"), "vds": ("d", "s"), "vdb": ("d", "b"),
         "vsb": ("s", "b")}
ROWS = {"lv": tuple(PAIRS), "hv_terminal": ("vgs", "vgd", "vgb", "vds"), "hv_bulk": ("vdb", "vsb")}

KIT_DEVICES = ("sg13_", "rppd", "rsil", "rhigh", "cap_", "isolbox", "dantenna", "dpantenna", "schottky")


class AssembledError(RuntimeError):
    pass


# DESIGN POINT

def read_point(path):
    """Coupling, well divider, tank and well junction of the sizing file, in SI units."""
    path = Path(path)
    if not path.is_file():
        raise AssembledError(f"no design point file {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise AssembledError(f"{path} cannot be read: {error}")

    def number(section, key, zero=False):
        value = data.get(section, {}).get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise AssembledError(f"{path}: [{section}] {key} must be a number, not {value!r}")
        if value < 0 or (value == 0 and not zero):
            raise AssembledError(f"{path}: [{section}] {key} = {value} must be above 0")
        return float(value)

    point = {
        "coupling_f": 1e-12 * number("well", "coupling_pf"),
        "resistor_width_m": 1e-6 * number("well", "rppd_w_um"),
        "to_source_m": 1e-6 * number("well", "source_l_um"),
        "to_vss_m": 1e-6 * number("well", "ground_l_um"),
        "tank_h": 1e-9 * number("tank", "inductance_nh"),
        "tank_f": 1e-12 * number("tank", "capacitance_pf", zero=True),
        "box_width_m": 1e-6 * number("well", "box_w_um"),
        "box_length_m": 1e-6 * number("well", "box_l_um"),
    }
    return point


def point_include(point, source):
    side = math.sqrt(point["coupling_f"] / CMIM_DENSITY)
    lines = [f"* written by python3 -m pa_core.measure.assembled from {source}",
             f".param cside={side:.4g}u wres={point['resistor_width_m'] * 1e6:.4g}u"
             f" lsource={point['to_source_m'] * 1e6:.4g}u lground={point['to_vss_m'] * 1e6:.4g}u",
             f".param ltank={point['tank_h'] * 1e9:.6g}n"
             f" wbox={point['box_width_m'] * 1e6:.4g}u lbox={point['box_length_m'] * 1e6:.4g}u"]
    if point["tank_f"] > 0:
        lines += [f".param ctank={point['tank_f'] * 1e12:.6g}p",
                  "CT outp ct {ctank}", "RCT ct outn {1/(wtank*ctank*q)}"]
    return "\n".join(lines) + "\n"


# CASCODE SIDES BY CONNECTIVITY

class Nets:
    """Nodes joined by the wiring resistors of one extracted cell."""

    def __init__(self, netlist):
        self.parent = {}
        for resistor in netlist.resistors:
            self.join(resistor.a, resistor.b)

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, a, b):
        self.parent[self.find(a)] = self.find(b)


@dataclass
class Side:
    output: str
    devices: list      # HV devices whose drain reaches this output
    sources: list      # their other channel node, in device order


def cascode_sides(netlist):
    """Every HV device of the switch assigned to OUTP or OUTN by the wiring its drain or source sits on."""
    nets = Nets(netlist)
    roots = {}
    for port in ("OUTP", "OUTN"):
        if port not in netlist.ports:
            raise AssembledError(f"{netlist.name} has no port {port}")
        roots[port] = nets.find(port)
    if roots["OUTP"] == roots["OUTN"]:
        raise AssembledError(f"OUTP and OUTN of {netlist.name} are joined through its wiring")

    sides = {port: Side(port, [], []) for port in roots}
    cascodes = [device for device in netlist.devices if device.model == CASCODE]
    if not cascodes:
        raise AssembledError(f"{netlist.name} holds no {CASCODE}")
    for device in cascodes:
        if len(device.nodes) != 4:
            raise AssembledError(f"{device.name} has {len(device.nodes)} nodes, not d g s b")
        channel = (device.nodes[0], device.nodes[2])
        found = [(port, index) for index, node in enumerate(channel) for port, root in roots.items()
                 if nets.find(node) == root]
        if len(found) != 1:
            reached = ", ".join(f"{channel[index]} on {port}" for port, index in found) or "neither output"
            raise AssembledError(f"{device.name} cannot be given a side: its channel nodes reach {reached}")
        port, index = found[0]
        sides[port].devices.append(device)
        sides[port].sources.append(channel[1 - index])
    for side in sides.values():
        if not side.devices:
            raise AssembledError(f"no {CASCODE} of {netlist.name} has its drain on {side.output}")
    return sides, nets


def switch_nodes(side, nets):
    """One cascode source per switch node net of a side, the net with the most cascodes first, then by name."""
    groups = {}
    for source in side.sources:
        groups.setdefault(nets.find(source), []).append(source)
    return [min(members) for members in sorted(groups.values(), key=lambda members: (-len(members), min(members)))]


def switch_node(side, nets):
    """Node for the well's upper resistor: a cascode source on the switch node net with the most cascodes."""
    return switch_nodes(side, nets)[0]


def chosen_taps(side, nets, tap):
    """Nodes of one side for the upper well resistor: the first net, the next one, or one on every net."""
    if tap not in TAPS:
        raise AssembledError(f"tap must be one of {', '.join(TAPS)}, not {tap!r}")
    found = switch_nodes(side, nets)
    if tap == "most":
        return found[:1]
    if tap == "other":
        if len(found) < 2:
            raise AssembledError(f"the cascodes on {side.output} share one switch node net, so there is no other")
        return found[1:2]
    return found


def rewrite_switch(text, name="pa_switch_wells", tap="most"):
    """The extracted switch with its cascode bulks on WELLP and WELLN and the switch nodes as ports.

    Returns the new netlist text, the nodes chosen on each side's switch nodes, and the HV device count per side.
    """
    netlist = parse_netlist(text)
    sides, nets = cascode_sides(netlist)
    well_of = {}
    for output, well in WELLS.values():
        for device in sides[output].devices:
            well_of[device.name] = well
    taps = {label: chosen_taps(sides[output], nets, tap) for label, (output, _) in WELLS.items()}
    joined = {nets.find(node) for node in taps["p"]} & {nets.find(node) for node in taps["n"]}
    if joined:
        node = next(node for node in taps["p"] if nets.find(node) in joined)
        raise AssembledError(f"the switch nodes of both sides are joined through the wiring at {node}")
    taken = {node.upper() for device in netlist.devices for node in device.nodes} | {p.upper() for p in netlist.ports}
    for _, well in WELLS.values():
        if well in taken:
            raise AssembledError(f"{netlist.name} already has a node {well}")

    result = []
    for _, line in logical_lines(text):
        tokens = line.split()
        if tokens and tokens[0].lower() == ".subckt":
            line = " ".join([".subckt", name, *tokens[2:], "WELLP", "WELLN", *taps["p"], *taps["n"]])
        elif tokens and tokens[0].lower() == ".ends":
            line = f".ends {name}"
        elif tokens and tokens[0] in well_of:
            tokens[4] = well_of[tokens[0]]
            line = " ".join(tokens)
        result.append(line)
    counts = {label: len(sides[output].devices) for label, (output, _) in WELLS.items()}
    return "\n".join(result) + "\n", taps, counts


# INSTANCE COUNT

def deck_files(folder, deck_name):
    """Text of the deck and of every file it includes from its folder, in include order."""
    folder = Path(folder)
    texts = []

    def add(name):
        path = folder / name
        if not path.is_file():
            raise AssembledError(f"the deck includes {name}, which is not in {folder}")
        text = path.read_text()
        texts.append(text)
        for _, line in logical_lines(text):
            tokens = line.split()
            if len(tokens) == 2 and tokens[0].lower() == ".include":
                add(tokens[1].strip("'\""))

    add(deck_name)
    return texts


def count_instances(texts):
    """Flattened instances of a deck: kit devices, wiring R and C of the cells, and the bench's own R, C and L."""
    cells = {}
    top = []
    for index, text in enumerate(texts):
        body = None
        control = False
        lines = logical_lines(text)
        if index == 0:
            lines = lines[1:]  # title line
        for _, line in lines:
            tokens = line.split()
            if not tokens or tokens[0].startswith("*"):
                continue
            head = tokens[0].lower()
            if head == ".control":
                control = True
            elif head == ".endc":
                control = False
            elif control:
                continue
            elif head == ".subckt":
                if body is not None or len(tokens) < 2:
                    raise AssembledError(f"cannot read {line!r}")
                body = cells.setdefault(tokens[1].lower(), [])
            elif head == ".ends":
                body = None
            elif not head.startswith("."):
                (top if body is None else body).append(tokens)

    counts = {"devices": 0, "wiring_resistors": 0, "wiring_capacitors": 0, "bench_rcl": 0, "sources": 0}

    def walk(elements, inside, stack):
        for tokens in elements:
            kind = tokens[0][0].lower()
            if kind == "x":
                model = [token for token in tokens[1:] if "=" not in token][-1].lower()
                if model in cells:
                    if model in stack:
                        raise AssembledError(f"subcircuit {model} instantiates itself")
                    walk(cells[model], True, stack | {model})
                elif model.startswith(KIT_DEVICES):
                    counts["devices"] += 1
                else:
                    raise AssembledError(f"{tokens[0]} is an instance of {model}, which is neither a cell nor a "
                                         "kit device")
            elif kind in "mdqj":
                counts["devices"] += 1
            elif kind in "rc" and inside:
                counts["wiring_resistors" if kind == "r" else "wiring_capacitors"] += 1
            elif kind in "rcl":
                counts["bench_rcl"] += 1
            elif kind in "vibefgh":
                counts["sources"] += 1
            else:
                raise AssembledError(f"cannot count element {tokens[0]}")

    walk(top, False, frozenset())
    counts["instances"] = counts["devices"] + counts["wiring_resistors"] + counts["wiring_capacitors"]
    return counts


# DEVICE TERMINALS

@dataclass
class Terminals:
    cell: str
    name: str
    model: str
    nodes: dict        # d g s b to the vector of the run, or "0"


def deck_node(instance, ports, outside, node):
    """Top-level name of a node of a cell instance."""
    table = {port.upper(): top for port, top in zip(ports, outside)}
    if node.upper() in table:
        return table[node.upper()]
    if node == "0":
        return "0"
    return f"{instance}.{node.lower()}"


def cell_terminals(instance, netlist, outside=None):
    cell, ports = INSTANCES[instance]
    outside = outside or ports
    if len(netlist.ports) != len(outside):
        raise AssembledError(f"{netlist.name} has {len(netlist.ports)} ports, the deck connects {len(outside)}")
    found = []
    for device in netlist.devices:
        if not device.model.startswith("sg13_"):
            continue
        if len(device.nodes) != 4:
            raise AssembledError(f"{device.name} of {netlist.name} has {len(device.nodes)} nodes, not d g s b")
        nodes = {terminal: deck_node(instance, netlist.ports, outside, node)
                 for terminal, node in zip("dgsb", device.nodes)}
        found.append(Terminals(cell, device.name, device.model, nodes))
    if not found:
        raise AssembledError(f"{netlist.name} holds no MOS device")
    return found


def save_list(terminals, extra=()):
    nodes = {"outp", "outn", "vpa", "vddd", "vddh", "gp", "gn", "vcas", "wellp", "welln", "swp", "swn", *extra}
    nodes |= {node for device in terminals for node in device.nodes.values() if node != "0"}
    currents = ["vpa", "vddd", "vddh", "vdrv"]
    return "".join(f".save v({node})\n" for node in sorted(nodes)) + "".join(f".save i({name})\n"
                                                                            for name in currents)


# FIGURES

def vector(wave, name):
    if name not in wave:
        raise AssembledError(f"the run saved no {name}")
    return wave[name]


def node_wave(wave, node):
    return np.zeros_like(wave["time"]) if node == "0" else vector(wave, f"v({node})")


def mean_power(wave, grid, voltage, current, sign=-1.0):
    return float(np.mean(np.interp(grid, wave["time"], sign * voltage * current)))


def fundamental(wave, first_cycle, cycles):
    grid = (first_cycle + np.arange(cycles * bench.POINTS) / bench.POINTS) * bench.PERIOD
    differential = np.interp(grid, wave["time"], vector(wave, "v(outp)") - vector(wave, "v(outn)"))
    return 2 * abs(np.fft.rfft(differential)[cycles]) / grid.size


def power_rows(wave, variant=None):
    variant = variant or Variant()
    _, pout, vpa_power = bench.output_figures(wave)
    grid = bench.CYCLES * bench.PERIOD - bench.KEPT * bench.PERIOD + np.arange(bench.KEPT * bench.POINTS) \
        * bench.PERIOD / bench.POINTS
    vddd_power = mean_power(wave, grid, vector(wave, "v(vddd)"), vector(wave, "i(vddd)"))
    vddh_power = mean_power(wave, grid, vector(wave, "v(vddh)"), vector(wave, "i(vddh)"))
    driver_power = mean_power(wave, grid, vector(wave, "v(vddd)"), vector(wave, "i(vdrv)"), sign=1.0)
    # An ideal drive or VCAS leaves only ring leakage on VDDD or VDDH, which may round to either sign.
    if pout <= 0 or vpa_power <= 0 or (vddd_power <= 0 and not variant.edge) or (vddh_power <= 0 and not variant.vcas):
        raise AssembledError(f"output {pout:.4g} W and supply powers {vpa_power:.4g}, {vddd_power:.4g} and "
                             f"{vddh_power:.4g} W must be positive")
    earlier = fundamental(wave, 20, 20)
    later = fundamental(wave, 40, 20)
    return [("pout_dbm", 10 * math.log10(pout / 1e-3)), ("pout_mw", 1e3 * pout),
            ("drain_eff_pct", 100 * pout / vpa_power),
            ("total_eff_pct", 100 * pout / (vpa_power + vddd_power + vddh_power)),
            ("vpa_power_mw", 1e3 * vpa_power), ("vddd_power_mw", 1e3 * vddd_power),
            ("driver_power_mw", 1e3 * driver_power), ("vddh_power_mw", 1e3 * vddh_power),
            ("settling_db", 20 * math.log10(later / earlier))]


def crossing_rows(wave, rail):
    grid = driver.window(wave)
    inside = wave["time"] >= grid[0]
    time = wave["time"][inside]
    offsets = driver.crossing_offsets(time, vector(wave, "v(gp)")[inside], vector(wave, "v(gn)")[inside], rail)
    return [("crossing_error_pct", driver.worst_crossing(offsets)), ("crossing_least_pct", float(offsets.min()))]


class Worst:
    """Largest value per row and cell, with the device and voltage that set it and the cycle of the peak."""

    def __init__(self, time):
        self.time = time
        self.rows = {}

    def keep(self, row, cell, values, where, clip=False):
        index = int(np.argmax(values))
        value = float(values[index])
        if clip and value <= 0:
            value, cycle = 0.0, None
        else:
            cycle = round(float(self.time[index] / bench.PERIOD), 2)
        for key in (row, f"{row} {cell}"):
            if key not in self.rows or value > self.rows[key][0]:
                self.rows[key] = (value, where, cycle)


def voltage_rows(wave, terminals):
    worst = Worst(wave["time"])
    for device in terminals:
        volts = {terminal: node_wave(wave, node) for terminal, node in device.nodes.items()}
        magnitudes = {pair: np.abs(volts[a] - volts[b]) for pair, (a, b) in PAIRS.items()}
        groups = ("lv",) if device.model in LV else ("hv_terminal", "hv_bulk")
        for group in groups:
            pair = max(ROWS[group], key=lambda key: np.max(magnitudes[key]))
            worst.keep(group, device.cell, magnitudes[pair], f"{device.name} {pair}")

        # n+ over the p-well when the well rises above it, p+ over the NWell when it rises above the well
        sign = -1.0 if device.model in PMOS else 1.0
        for terminal in "ds":
            worst.keep("junction", device.cell, sign * (volts["b"] - volts[terminal]), f"{device.name} b{terminal}",
                       clip=True)

    ring = vector(wave, "v(vddh)")
    for well in ("wellp", "welln"):
        worst.keep("isolation", "pa_switch", vector(wave, f"v({well})") - ring, f"{well} over VDDH", clip=True)
    return worst.rows


# VARIANTS
# Run-folder changes that take the bench one step towards the well deck. The default renders the committed deck.

@dataclass(frozen=True)
class Variant:
    edge: float = 0.0  # ideal drive on GP and GN in place of pa_driver, edge time in s
    vcas: float = 0.0  # ideal VCAS in place of pa_bias, V
    tap: str = "most"  # switch node net of the upper well resistor
    junction: float = 0.0  # linear capacitor from each well to VDDH in place of the isolbox, F
    steps: int = 128  # largest time step, per period

    def check(self):
        if not 0 <= self.edge <= bench.PERIOD / 4:
            raise AssembledError(f"drive edge {self.edge * 1e12:g} ps must lie between 0 and a quarter period")
        if not 0 <= self.vcas <= 3.0:
            raise AssembledError(f"ideal VCAS {self.vcas:g} V must lie between 0 and 3 V")
        if self.tap not in TAPS:
            raise AssembledError(f"tap must be one of {', '.join(TAPS)}, not {self.tap!r}")
        if not 0 <= self.junction <= 10e-12:
            raise AssembledError(f"well junction {self.junction * 1e12:g} pF must lie between 0 and 10 pF")
        if not 32 <= self.steps <= 2048:
            raise AssembledError(f"{self.steps} steps per period must lie between 32 and 2048")

    def words(self):
        """Command-line options that repeat this variant."""
        found = []
        if self.edge:
            found += ["--edge", f"{self.edge * 1e12:g}"]
        if self.vcas:
            found += ["--vcas", f"{self.vcas:g}"]
        if self.tap != "most":
            found += ["--tap", self.tap]
        if self.junction:
            found += ["--junction-pf", f"{self.junction * 1e12:g}"]
        if self.steps != 128:
            found += ["--steps", str(self.steps)]
        return found


def tap_nodes(label, count):
    return [f"sw{label}" if index == 0 else f"sw{label}{index + 1}" for index in range(count)]


def switch_outside(taps):
    return (*SWITCH_NODES[:-2], *tap_nodes("p", len(taps["p"])), *tap_nodes("n", len(taps["n"])))


def split_length(point, count):
    """rppd length that gives count times the resistance of the upper well resistor at the same width."""
    width = point["resistor_width_m"]
    return well.rppd_length(count * well.rppd_resistance(point["to_source_m"], width), width)


def vary(text, variant, taps, point):
    """The rendered deck with the variant's changes."""
    variant.check()
    if variant.edge:
        edge = f"{variant.edge:.6g}"
        text = substitute(text, r"^XDRV .*$",
                          f"VGP gp 0 PULSE(0 {{vddd}} 0 {edge} {edge} {{per/2-{edge}}} {{per}})\n"
                          f"VGN gn 0 PULSE(0 {{vddd}} {{per/2}} {edge} {edge} {{per/2-{edge}}} {{per}})")
    if variant.vcas:
        text = substitute(text, r"^XBIAS .*$", f"VCASI vcas 0 {variant.vcas:.6g}")
    if any(len(nodes) > 1 for nodes in taps.values()):
        text = substitute(text, r"^XSW .*$", "XSW " + " ".join(switch_outside(taps)) + " pa_switch_wells")
        for label in "pn":
            nodes = tap_nodes(label, len(taps[label]))
            length = split_length(point, len(nodes)) * 1e6
            lines = [f"XRS{label.upper()}{'' if index == 0 else index + 1} well{label} {node} 0 rppd w={{wres}} "
                     f"l={length:.4g}u" for index, node in enumerate(nodes)]
            text = substitute(text, rf"^XRS{label.upper()} well{label} sw{label} 0 rppd .*$", "\n".join(lines))
    if variant.junction:
        for label in "PN":
            text = substitute(text, rf"^XIW{label} .*$",
                              f"CIW{label} well{label.lower()} vddh {variant.junction:.6g}")
    if variant.steps != 128:
        text = substitute(text, r"^\.tran .*$",
                          f".tran {{per/{variant.steps}}} {{60*per}} 0 {{per/{variant.steps}}}")
    return text


# RUN

def corner_table(path=driver.LIMITS):
    found = simulator.corner_table(path, AssembledError)
    for name, corner in found.items():
        missing = [key for key in ("vddh", "vpa") if key not in corner]
        if missing:
            raise AssembledError(f"{path}: corner {name} lacks or garbles {', '.join(missing)}")
    return found


def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise AssembledError(f"the deck must hold one line matching {pattern!r}, not {count}")
    return text


def render(text, corner):
    process = corner["process"]
    for library, section in (("MOSlv", f"mos_{process}"), ("MOShv", f"mos_{process}"), ("RES", f"res_{corner['res']}"),
                             ("CAP", f"cap_{corner['cap']}"), ("DIO", f"dio_{process}")):
        text = substitute(text, rf"^\.lib corner{library}\.lib \w+$", f".lib corner{library}.lib {section}")
    text = substitute(text, r"^\.temp \S+$", f".temp {corner['temp']:g}")
    return substitute(text, r"^\.param vddd=\S+ vddh=\S+ vpa=\S+$",
                      f".param vddd={corner['vdd']:g} vddh={corner['vddh']:g} vpa={corner['vpa']:g}")


def prepare(folder, corner, point_path, netlists, deck=DECK, variant=None):
    """Fresh run folder with the rendered deck and its includes; returns the terminals, taps and side counts."""
    variant = variant or Variant()
    variant.check()
    spiceinit = simulator.spiceinit(AssembledError)
    for needed in (deck, *netlists.values()):
        if not Path(needed).is_file():
            raise AssembledError(f"missing {needed}")
    point = read_point(point_path)
    texts = {cell: Path(path).read_text() for cell, path in netlists.items()}
    switch_text, taps, counts = rewrite_switch(texts["pa_switch"], tap=variant.tap)

    terminals = cell_terminals("xsw", parse_netlist(switch_text), switch_outside(taps))
    if not variant.edge:
        terminals += cell_terminals("xdrv", parse_netlist(texts["pa_driver"]))
    if not variant.vcas:
        terminals += cell_terminals("xbias", parse_netlist(texts["pa_bias"]))

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / deck.name).write_text(vary(render(deck.read_text(), corner), variant, taps, point))
    (folder / "pa_driver.spice").write_text(texts["pa_driver"])
    (folder / "pa_switch_wells.spice").write_text(switch_text)
    (folder / "pa_bias.spice").write_text(texts["pa_bias"])
    (folder / "point.inc").write_text(point_include(point, point_path))
    (folder / "saves.inc").write_text(save_list(terminals, switch_outside(taps)[-len(taps["p"]) - len(taps["n"]):]))
    shutil.copy(spiceinit, folder / ".spiceinit")
    return terminals, taps, counts


def run(corner_name, folder, point_path, netlists, timeout=TIMEOUT, keep=False, variant=None):
    variant = variant or Variant()
    table = corner_table()
    if corner_name not in table:
        raise AssembledError(f"no corner {corner_name} among {', '.join(sorted(table))}")
    corner = table[corner_name]
    folder = Path(folder)
    terminals, taps, counts = prepare(folder, corner, point_path, netlists, variant=variant)
    instances = count_instances(deck_files(folder, DECK.name))

    _, wall = simulator.ngspice(folder, DECK.name, error=AssembledError, timeout=timeout)
    rows, notes = evaluate(folder, corner, terminals, taps, counts, variant)
    rows += [(key, value) for key, value in instances.items()]
    rows.append(("wall_s", wall))
    if not keep:
        (folder / RAW).unlink()
    return rows, notes


def evaluate(folder, corner, terminals, taps, counts, variant=None):
    wave = simulator.read_raw(Path(folder) / RAW, axis="time", error=AssembledError)
    rows = power_rows(wave, variant) + crossing_rows(wave, corner["vdd"])
    vcas = vector(wave, "v(vcas)")[wave["time"] >= (bench.CYCLES - bench.KEPT) * bench.PERIOD]
    rows += [("vcas_min_v", float(vcas.min())), ("vcas_max_v", float(vcas.max()))]
    notes = [("switch_node_p", " ".join(taps["p"])), ("switch_node_n", " ".join(taps["n"])),
             ("cascodes_p", counts["p"]), ("cascodes_n", counts["n"])]
    for key, (value, where, cycle) in sorted(voltage_rows(wave, terminals).items()):
        label = key.replace(" ", "_")
        rows.append((f"{label}_v", value))
        notes.append((f"{label}_at", where if cycle is None else f"{where}, cycle {cycle:g}"))
    return rows, notes


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.assembled")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--point", type=Path, default=ROOT / "src" / "pa_core" / "sizing.toml",
                        help="sizing file: the [well] and [tank] sections")
    parser.add_argument("--driver", type=Path, default=EXTRACTED / "pa_driver.spice")
    parser.add_argument("--switch", type=Path, default=EXTRACTED / "pa_switch.spice")
    parser.add_argument("--bias", type=Path, default=EXTRACTED / "pa_bias.spice")
    parser.add_argument("--run", type=Path, help="run folder, emptied first")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="ngspice time limit in seconds")
    parser.add_argument("--keep", action="store_true", help="keep the raw file in the run folder")
    parser.add_argument("--edge", type=float, default=0.0, help="ideal drive on GP and GN with this edge in ps, "
                        "in place of pa_driver")
    parser.add_argument("--vcas", type=float, default=0.0, help="ideal VCAS in V, in place of pa_bias")
    parser.add_argument("--tap", choices=TAPS, default="most", help="switch node net of the upper well resistor; "
                        "split puts one on every net, each with its share of the conductance")
    parser.add_argument("--junction-pf", type=float, default=0.0,
                        help="linear capacitor from each well to VDDH in place of the isolbox")
    parser.add_argument("--steps", type=int, default=128, help="largest time step, per period")
    args = parser.parse_args(argv)
    variant = Variant(args.edge * 1e-12, args.vcas, args.tap, args.junction_pf * 1e-12, args.steps)
    folder = (args.run or ROOT / "build" / "benches" / f"assembled_{args.corner}").resolve()
    netlists = {"pa_driver": args.driver.resolve(), "pa_switch": args.switch.resolve(),
                "pa_bias": args.bias.resolve()}
    try:
        rows, notes = run(args.corner, folder, args.point.resolve(), netlists, args.timeout, args.keep, variant)
    except (OSError, NetlistError, AssembledError, bench.BenchError, driver.DriverError) as error:
        print(f"assembled: {error}", file=sys.stderr)
        return 2
    print("command: python3 -m pa_core.measure.assembled " + shlex.join(argv))
    for name, value in rows:
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in notes:
        print(f"{name}: {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
