import argparse
import hashlib
import json
import math
import os
import re
import shlex
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pa_core import design
from . import bench, driver, simulator
from .extracted import CASCODE, SWITCH, NetlistError, logical_lines, net_of, parse_netlist

DECK = bench.BENCHES / "switch_currents.sp"
RAW = "currents.raw"
METERS = "meters.inc"
MODELS = (SWITCH, CASCODE)
TERMINALS = ("d", "g", "s")
TIMEOUT = 1800
SAMPLES = 128  # per period, as the deck's largest time step


class CurrentsError(RuntimeError):
    pass


# MAGIC RESISTANCE RECORDS

@dataclass
class Record:
    model: str
    point: tuple       # lower left corner of the gate, layout units
    substrate: str
    gate: str
    terminals: tuple


@dataclass
class Records:
    unit: float        # um per layout unit
    nodes: dict        # rnode name to position, layout units
    devices: list


def record_fields(tokens):
    """Kind and contents of one record line, or None for a line of no known shape."""
    # Fields that are not used are converted all the same, so a garbled number fails the line.
    kind = tokens[0]
    if kind == "scale" and len(tokens) == 4:
        float(tokens[1]), float(tokens[2])
        return kind, float(tokens[3]) / 100  # centimicrons to um
    if kind == "killnode" and len(tokens) == 2:
        return kind, tokens[1]
    if kind == "rnode" and len(tokens) == 7:
        int(tokens[2]), float(tokens[3]), int(tokens[6])
        return kind, (tokens[1], (int(tokens[4]), int(tokens[5])))
    if kind == "resist" and len(tokens) == 4:
        float(tokens[3])
        return kind, (tokens[1], tokens[2])
    if kind == "device" and len(tokens) == 17 and tokens[1] == "msubckt":
        corners = [int(value) for value in tokens[3:7]]
        float(tokens[9]), float(tokens[10])
        for size, shape in ((tokens[12], tokens[13]), (tokens[15], tokens[16])):
            if shape.count(",") != 1:
                return None
            int(size), [int(value) for value in shape.split(",")]
        return kind, Record(tokens[2], tuple(corners[:2]), tokens[7], tokens[8], (tokens[11], tokens[14]))
    return None


def read_records(path):
    """Scale, node positions and devices of a Magic .res.ext file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError("missing %s" % path)
    unit = None
    nodes = {}
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        where = "%s line %d: " % (path, number)
        try:
            tokens = shlex.split(line)
            fields = record_fields(tokens) if tokens else ("blank", None)
        except ValueError:
            fields = None
        if fields is None:
            raise NetlistError(where + "cannot read %r" % line)
        kind, value = fields
        if kind == "scale":
            if unit is not None:
                raise NetlistError(where + "second scale line")
            if not value > 0:
                raise NetlistError(where + "length unit must be positive: %r" % line)
            unit = value
        elif kind == "rnode":
            name, position = value
            if name in nodes:
                raise NetlistError(where + "second rnode %s" % name)
            nodes[name] = position
        elif kind == "device":
            devices.append(value)
    if unit is None:
        raise NetlistError("%s has no scale line" % path)
    if not devices:
        raise NetlistError("%s holds no device" % path)
    return Records(unit, nodes, devices)


# DEVICES AGAINST RECORDS
# Magic names a record node NAME.tN in the netlist NET__NAMEtN. One node of each internal net keeps the bare net
# name instead, so a bare node is matched to the record terminal whose renamed form the netlist never uses.

@dataclass
class Finger:
    device: object
    record: Record
    drain: str         # record nodes of the d and s terminals
    source: str


def renamed(name):
    return name.replace(".", "")


def suffix(node):
    return node.split("__", 1)[1] if "__" in node else None


def root(name):
    return name.rsplit(".", 1)[0]


def finger_devices(netlist):
    """The devices of the netlist, each of which must be a four-terminal finger of a switch or cascode."""
    for device in netlist.devices:
        if device.model not in MODELS or len(device.nodes) != 4:
            raise NetlistError("%s is no finger: %s with %d nodes" % (device.name, device.model, len(device.nodes)))
    return netlist.devices


def match_fingers(netlist, records):
    """Every finger device with its own record, one to one."""
    named = {}
    listed = [node for record in records.devices for node in (record.substrate, record.gate, *record.terminals)]
    for name in [*records.nodes, *listed]:
        if named.setdefault(renamed(name), name) != name:
            raise NetlistError("record nodes %s and %s share the netlist name %s" % (named[renamed(name)], name,
                                                                                   renamed(name)))
    nodes = {node for resistor in netlist.resistors for node in (resistor.a, resistor.b)}
    nodes |= {node for device in netlist.devices for node in device.nodes}
    suffixes = {suffix(node) for node in nodes} - {None}
    roots = {}
    homes = {}
    for node in sorted(nodes):
        if suffix(node) in named:
            base = root(named[suffix(node)])
            if homes.setdefault(base, net_of(node)) != net_of(node):
                raise NetlistError("record node %s is on nets %s and %s" % (base, homes[base], net_of(node)))
            roots.setdefault(net_of(node), set()).add(base)

    def resolve(node, candidates):
        if "__" in node:
            return [name for name in candidates if renamed(name) == suffix(node)]
        return [name for name in candidates if renamed(name) not in suffixes and root(name) in roots.get(node, ())]

    by_substrate = {}
    for record in records.devices:
        if by_substrate.setdefault(renamed(record.substrate), record) is not record:
            raise NetlistError("two records share the substrate node %s" % record.substrate)

    fingers = []
    owner = {}
    bare = {}
    for device in finger_devices(netlist):
        drain, gate, source, body = device.nodes
        record = by_substrate.get(suffix(body))
        if record is None:
            raise NetlistError("%s has no record, none has the substrate node of %s" % (device.name, body))
        if id(record) in owner:
            raise NetlistError("%s and %s map to the same record" % (owner[id(record)], device.name))
        owner[id(record)] = device.name
        if record.model != device.model:
            raise NetlistError("%s is %s but its record is %s" % (device.name, device.model, record.model))
        if resolve(gate, [record.gate]) != [record.gate]:
            raise NetlistError("%s: gate %s is not the record gate %s" % (device.name, gate, record.gate))
        drains = resolve(drain, record.terminals)
        sources = resolve(source, record.terminals)
        if len(drains) != 1 or len(sources) != 1 or drains == sources:
            raise NetlistError("%s: d %s and s %s are not the record terminals %s and %s"
                               % (device.name, drain, source, *record.terminals))
        for node, name in ((drain, drains[0]), (source, sources[0])):
            if "__" not in node and bare.setdefault(node, name) != name:
                raise NetlistError("net node %s stands for both %s and %s" % (node, bare[node], name))
        for name in (drains[0], sources[0]):
            if name not in records.nodes:
                raise NetlistError("%s: no rnode for terminal %s" % (device.name, name))
        fingers.append(Finger(device, record, drains[0], sources[0]))

    if len(owner) != len(records.devices):
        spare = [record.substrate for record in records.devices if id(record) not in owner]
        raise NetlistError("%d records match no device, the first with substrate %s" % (len(spare), spare[0]))
    return fingers


# METERED NETLIST

def meter_name(device, terminal):
    return "V%s_%s" % (device, terminal)


def meter(text, netlist):
    """The netlist with every finger's d, g and s reached through a zero-volt source and a new inner node."""
    lines = text.splitlines()
    logical = logical_lines(text)
    taken = set()
    for _, line in logical:
        tokens = line.split()
        if tokens and tokens[0][0].lower() in "rc":
            taken.update(tokens[1:3])
    devices = {}
    for device in finger_devices(netlist):
        if devices.setdefault(device.name.lower(), device) is not device:
            raise NetlistError("two devices are named %s" % device.name)
        taken.update(device.nodes)
    taken.update(netlist.ports)

    result = []
    meters = []
    for index, (number, line) in enumerate(logical):
        end = logical[index + 1][0] - 1 if index + 1 < len(logical) else len(lines)
        tokens = line.split()
        if not tokens or tokens[0][0].lower() != "x":
            result += lines[number - 1:end]
            continue
        device = devices[tokens[0].lower()]
        parts = re.split(r"(\s+)", line)
        added = []
        for position, terminal in zip((2, 4, 6), TERMINALS):
            inner = "%s_%s" % (device.name, terminal)
            if inner in taken:
                raise NetlistError("meter node %s is already a node of %s" % (inner, netlist.name))
            added.append("%s %s %s 0" % (meter_name(device.name, terminal), parts[position], inner))
            meters.append((device.name, terminal))
            parts[position] = inner
        result += ["".join(parts), *added]
    return "\n".join(result) + "\n", meters


def inner_node(instance, device, terminal):
    return "%s.%s_%s" % (instance, device, terminal)


def save_list(instance, meters):
    """Every meter's current, and the voltage of each channel terminal, which tells its drain from its source."""
    lines = []
    for device, terminal in meters:
        lines.append(".save i(v.%s.%s)\n" % (instance, meter_name(device, terminal).lower()))
        if terminal != "g":
            lines.append(".save v(%s)\n" % inner_node(instance, device, terminal).lower())
    return "".join(lines)


# DECK AT A CORNER

def substitute(text, pattern, replacement):
    text, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise CurrentsError("the deck must hold one line matching %r, not %d" % (pattern, count))
    return text


def corner_deck(text, corner):
    for library in ("cornerMOSlv", "cornerMOShv"):
        text = substitute(text, r"^\.lib %s\.lib mos_\w+$" % library, ".lib %s.lib mos_%s" % (library,
                                                                                              corner["process"]))
    text = substitute(text, r"^\.temp \S+$", ".temp %g" % corner["temp"])
    return substitute(text, r"^\.param vdd=\S+$", ".param vdd=%g" % corner["vdd"])


def instance_of(text, cell):
    """Name of the deck's one instance of the cell."""
    found = []
    for line in text.splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if tokens and tokens[0][0].lower() == "x" and tokens[-1].lower() == cell.lower():
            found.append(tokens[0].lower())
    if len(found) != 1:
        raise CurrentsError("the deck holds %d instances of %s, not one" % (len(found), cell))
    return found[0]


# WAVEFORMS

def window(axis, period=bench.PERIOD, cycles=bench.CYCLES, kept=bench.KEPT, points=bench.POINTS):
    """Uniform grid over the last kept cycles of the run."""
    end = cycles * period
    if axis[-1] < end * (1 - 1e-6):
        raise CurrentsError("the transient stopped at %.6g s, before %.6g s" % (axis[-1], end))
    return end - kept * period + np.arange(kept * points) * period / points


def rms(axis, values, grid):
    return float(np.sqrt(np.mean(np.interp(grid, axis, values) ** 2)))


def period_wave(axis, values, grid, samples):
    """One period of a signal, the mean of the kept cycles sample by sample."""
    return np.interp(grid, axis, values).reshape(-1, samples).mean(axis=0)


def vectors(wave, names):
    missing = [name for name in names if name not in wave]
    if missing:
        raise CurrentsError("the raw file holds no %s%s" % (", ".join(missing[:3]),
                                                             " and %d more" % (len(missing) - 3) if len(missing) > 3
                                                             else ""))
    return [wave[name] for name in names]


def meter_rms(wave, names, grid):
    """RMS of each named current over the grid, in A."""
    return {name: rms(wave["time"], values, grid) for name, values in zip(names, vectors(wave, names))}


def meter_waves(wave, names, grid, samples):
    """One period of each named current, in A."""
    return {name: period_wave(wave["time"], values, grid, samples) for name, values in zip(names, vectors(wave, names))}


# FIGURES

def um(point, unit):
    return [round(point[0] * unit, 4), round(point[1] * unit, 4)]


def orient(fingers, means, least=1e-3):
    """Each finger's (drain, source) as (record node, netlist terminal), the drain at the higher mean voltage.

    Magic writes the two channel terminals of a finger in either order, so the netlist's d is often the source.
    """
    found = {}
    for finger in fingers:
        name = finger.device.name
        first, second = means[name, "d"], means[name, "s"]
        if abs(first - second) < least:
            raise CurrentsError("%s: its d and s terminals average %.4g V and %.4g V, so its drain cannot be told "
                                "from its source" % (name, first, second))
        pair = ((finger.drain, "d"), (finger.source, "s"))
        found[name] = pair if first > second else pair[::-1]
    return found


def finger_rows(fingers, records, currents, sides, waves=None):
    """A record per finger. A wave is one period of the current from the net into the terminal, in mA."""
    rows = []
    for finger in fingers:
        name = finger.device.name
        (drain, drain_terminal), (source, source_terminal) = sides[name]
        row = {"device": name, "model": finger.device.model,
               "gate": um(finger.record.point, records.unit),
               "drain": um(records.nodes[drain], records.unit),
               "source": um(records.nodes[source], records.unit),
               "drain_ma": round(1e3 * currents[name, drain_terminal], 6),
               "source_ma": round(1e3 * currents[name, source_terminal], 6),
               "gate_ma": round(1e3 * currents[name, "g"], 6)}
        if waves is not None:
            for key, terminal in (("drain", drain_terminal), ("source", source_terminal), ("gate", "g")):
                row[key + "_wave"] = [round(1e3 * value, 6) for value in waves[name, terminal]]
        rows.append(row)
    return rows


def side_totals(fingers, currents, sides):
    """Sum of finger drain currents by gate net for the switches and by output net for the cascodes."""
    totals = {"switch_gp_ma": 0.0, "switch_gn_ma": 0.0, "cascode_outp_ma": 0.0, "cascode_outn_ma": 0.0}
    for finger in fingers:
        drain, gate, source, _ = finger.device.nodes
        if finger.device.model == SWITCH:
            keys = ["switch_%s_ma" % net_of(gate).lower()]
        else:
            keys = ["cascode_%s_ma" % net_of(node).lower() for node in (drain, source)
                    if net_of(node) in ("OUTP", "OUTN")]
        if len(keys) != 1 or keys[0] not in totals:
            raise NetlistError("%s is on no single side" % finger.device.name)
        totals[keys[0]] += 1e3 * currents[finger.device.name, sides[finger.device.name][0][1]]
    return totals


def shared_lines(fingers, currents):
    """Per model, the largest sum of the terminal currents of fingers on one diffusion node, with the node."""
    lines = {}
    for finger in fingers:
        for node, terminal in ((finger.drain, "d"), (finger.source, "s")):
            entry = lines.setdefault((finger.device.model, node), [])
            entry.append(1e3 * currents[finger.device.name, terminal])
    largest = {}
    for (model, node), values in lines.items():
        if len(values) > 1 and (model not in largest or sum(values) > largest[model][0]):
            largest[model] = (sum(values), node)
    return largest


def measure(netlist_path, records_path, corner_name, folder, command, driver_path, deck=DECK, timeout=TIMEOUT):
    """Report dictionary and printed rows of one metered transient."""
    table = driver.corners()
    if corner_name not in table:
        raise CurrentsError("no corner %s among %s" % (corner_name, ", ".join(sorted(table))))
    spiceinit = simulator.spiceinit(CurrentsError)
    netlist_path, deck, driver_path = Path(netlist_path), Path(deck), Path(driver_path)
    for needed in (netlist_path, deck, driver_path):
        if not needed.is_file():
            raise CurrentsError("missing %s" % needed)
    data = netlist_path.read_bytes()
    text = data.decode()
    netlist = parse_netlist(text)
    records = read_records(records_path)
    fingers = match_fingers(netlist, records)
    for model in MODELS:
        if not any(finger.device.model == model for finger in fingers):
            raise NetlistError("%s holds no %s" % (netlist.name, model))
    metered, meters = meter(text, netlist)
    deck_text = corner_deck(deck.read_text(), table[corner_name])
    instance = instance_of(deck_text, netlist.name)

    # RUN FOLDER
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / deck.name).write_text(deck_text)
    (folder / "pa_switch.spice").write_text(metered)
    (folder / METERS).write_text(save_list(instance, meters))
    shutil.copy(driver_path, folder / "pa_driver.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    design.write_include(folder)

    _, wall = simulator.ngspice(folder, deck.name, error=CurrentsError, timeout=timeout)
    wave = simulator.read_raw(folder / RAW, axis="time", error=CurrentsError)
    grid = window(wave["time"], points=SAMPLES)
    names = {key: "i(v.%s.%s)" % (instance, meter_name(*key).lower()) for key in meters}
    found = meter_rms(wave, list(names.values()), grid)
    currents = {key: found[name] for key, name in names.items()}
    periods = meter_waves(wave, list(names.values()), grid, SAMPLES)
    waves = {key: periods[name] for key, name in names.items()}

    # a settled run repeats each cycle, so the mean period keeps the RMS of the kept cycles
    largest = max(currents.values())
    spread = max(abs(float(np.sqrt(np.mean(waves[key] ** 2))) / value - 1) for key, value in currents.items()
                 if value > 0.01 * largest)
    nodes = {key: "v(%s)" % inner_node(instance, *key).lower() for key in meters if key[1] != "g"}
    levels = dict(zip(nodes, (float(np.mean(np.interp(grid, wave["time"], values)))
                              for values in vectors(wave, list(nodes.values())))))
    sides = orient(fingers, levels)

    # OUTPUT AND SUPPLY
    _, pout, pdc = bench.output_figures(wave)
    supply, vpa = (float(np.mean(np.interp(grid, wave["time"], values)))
                   for values in vectors(wave, ["i(vpa)", "v(vpa)"]))
    supply = -1e3 * supply
    if pout <= 0 or pdc <= 0 or supply <= 0:
        raise CurrentsError("output power %.4g W, supply power %.4g W and supply current %.4g mA must be positive"
                            % (pout, pdc, supply))
    pout_dbm = 10 * math.log10(pout / 1e-3)

    fingers_json = finger_rows(fingers, records, currents, sides, waves)
    report = {"cell": netlist.name, "corner": corner_name, "unit": "mA", "netlist": str(netlist_path.resolve()),
              "netlist_sha256": hashlib.sha256(data).hexdigest(), "command": command,
              "pout_dbm": round(pout_dbm, 4), "supply_ma": round(supply, 4), "vpa_v": round(vpa, 6),
              "samples": SAMPLES, "period_s": bench.PERIOD, "fingers": fingers_json}

    rows = [("pout_dbm", pout_dbm), ("pout_mw", 1e3 * pout), ("drain_efficiency", pout / pdc),
            ("supply_ma", supply)]
    rows += [("rms_%s" % key, value) for key, value in side_totals(fingers, currents, sides).items()]
    rows.append(("switch_finger_mean_ma", float(np.mean([row["drain_ma"] for row in fingers_json
                                                          if row["model"] == SWITCH]))))
    for model in MODELS:
        top = max((row for row in fingers_json if row["model"] == model), key=lambda row: row["drain_ma"])
        rows += [("finger_max_%s_ma" % model, top["drain_ma"]), ("finger_max_%s_device" % model, top["device"])]
    for model, (value, node) in sorted(shared_lines(fingers, currents).items()):
        rows += [("line_max_%s_ma" % model, value), ("line_max_%s_node" % model, node)]
    rows += [("period_rms_spread", spread), ("wall_s", wall)]
    return report, rows


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.currents")
    parser.add_argument("netlist", type=Path, help="extracted netlist of pa_switch")
    parser.add_argument("--positions", type=Path, required=True, help="Magic .res.ext of the same extraction")
    parser.add_argument("--driver", type=Path, required=True, help="extracted netlist of pa_driver")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--run", type=Path, required=True, help="run folder, emptied first")
    parser.add_argument("--out", type=Path, required=True, help="JSON report")
    parser.add_argument("--deck", type=Path, default=DECK, help="another deck in place of the one in benches/")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="ngspice time limit in seconds")
    args = parser.parse_args(argv)
    command = "python3 -m pa_core.measure.currents " + shlex.join(argv)
    out = args.out.resolve()
    try:
        # A failed run must not leave the report of an earlier one in place.
        out.unlink(missing_ok=True)
        report, rows = measure(args.netlist.resolve(), args.positions.resolve(), args.corner, args.run.resolve(),
                               command, args.driver.resolve(), args.deck.resolve(), args.timeout)
        out.parent.mkdir(parents=True, exist_ok=True)
        partial = out.with_name(out.name + ".part")
        partial.write_text(json.dumps(report, indent=1) + "\n")
        os.replace(partial, out)
    except (OSError, NetlistError, CurrentsError, bench.BenchError, driver.DriverError) as error:
        print("currents: %s" % error, file=sys.stderr)
        return 2
    for name, value in rows:
        print("%s = %s" % (name, value if isinstance(value, str) else "%.6g" % value))
    return 0


if __name__ == "__main__":
    sys.exit(main())
