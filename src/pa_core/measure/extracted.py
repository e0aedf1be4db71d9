import argparse
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.sparse import coo_matrix, csc_matrix, diags
from scipy.sparse.csgraph import connected_components
from scipy.sparse.linalg import splu

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?", re.IGNORECASE)
SWITCH = "sg13_lv_nmos"
CASCODE = "sg13_hv_nmos"


class NetlistError(ValueError):
    pass


@dataclass
class Resistor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Capacitor:
    name: str
    a: str
    b: str
    value: float


@dataclass
class Device:
    name: str
    nodes: tuple
    model: str
    params: dict


@dataclass
class Netlist:
    name: str
    ports: list
    resistors: list = field(default_factory=list)
    devices: list = field(default_factory=list)
    capacitances: list = field(default_factory=list)

    @property
    def capacitors(self):
        return len(self.capacitances)


def spice_number(text):
    match = NUMBER.fullmatch(text)
    if not match:
        raise NetlistError("not a number: %r" % text)
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def net_of(node):
    return node.split("__", 1)[0]


# PARSER
def logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("+"):
            if not lines:
                raise NetlistError("line %d: continuation without a line before it" % number)
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((number, line))
    return lines


def parse_netlist(text):
    netlist = None
    closed = False
    for number, line in logical_lines(text):
        if not line or line.startswith("*"):
            continue
        tokens = line.split()
        head = tokens[0].lower()
        where = "line %d: " % number
        if head == ".subckt":
            if netlist is not None:
                raise NetlistError(where + "second .subckt, only one flat cell is read")
            if len(tokens) < 2:
                raise NetlistError(where + ".subckt without a name")
            netlist = Netlist(tokens[1], tokens[2:])
            continue
        if netlist is None or closed:
            raise NetlistError(where + "statement outside the .subckt: %r" % line)
        if head == ".ends":
            closed = True
        elif head[0] == "r":
            if len(tokens) != 4:
                raise NetlistError(where + "resistor needs name, two nodes and a value: %r" % line)
            value = spice_number(tokens[3])
            if not value > 0:
                raise NetlistError(where + "resistor value must be positive: %r" % line)
            netlist.resistors.append(Resistor(tokens[0], tokens[1], tokens[2], value))
        elif head[0] == "c":
            if len(tokens) != 4:
                raise NetlistError(where + "capacitor needs name, two nodes and a value: %r" % line)
            netlist.capacitances.append(Capacitor(tokens[0], tokens[1], tokens[2], spice_number(tokens[3])))
        elif head[0] == "x":
            positional = [token for token in tokens[1:] if "=" not in token]
            params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
            if len(positional) < 2 or len(positional) != len(tokens) - 1 - len(params):
                raise NetlistError(where + "cannot read instance: %r" % line)
            netlist.devices.append(Device(tokens[0], tuple(positional[:-1]), positional[-1], params))
        else:
            raise NetlistError(where + "cannot parse: %r" % line)
    if netlist is None:
        raise NetlistError("no .subckt found")
    if not closed:
        raise NetlistError("no .ends for %s" % netlist.name)
    return netlist


def read_netlist(path):
    return parse_netlist(Path(path).read_text())


# RESISTOR NETWORK
def net_resistors(netlist, net):
    chosen = []
    for resistor in netlist.resistors:
        ends = {net_of(resistor.a), net_of(resistor.b)}
        if net in ends and len(ends) > 1:
            raise NetlistError("%s joins nets %s" % (resistor.name, " and ".join(sorted(ends))))
        if ends == {net}:
            chosen.append(resistor)
    if not chosen:
        raise NetlistError("no resistor on net %s" % net)
    return chosen


class Network:
    """Conductance graph of a resistor list, each group of nodes shorted into one."""

    def __init__(self, resistors, groups):
        self.group_of = {}
        for label, nodes in groups.items():
            if not nodes:
                raise NetlistError("group %s is empty" % label)
            for node in nodes:
                if self.group_of.setdefault(node, label) != label:
                    raise NetlistError("node %s is in groups %s and %s" % (node, self.group_of[node], label))
        present = {node for resistor in resistors for node in (resistor.a, resistor.b)}
        for label, nodes in groups.items():
            missing = sorted(set(nodes) - present)
            if missing:
                raise NetlistError("node %s of %s is on no resistor" % (missing[0], label))

        def key(node):
            return self.group_of.get(node, ("node", node))

        self.names = sorted({key(node) for node in present}, key=str)
        self.index = {name: number for number, name in enumerate(self.names)}
        branches = [(self.index[key(r.a)], self.index[key(r.b)], 1.0 / r.value) for r in resistors
                    if key(r.a) != key(r.b)]
        rows, cols, conductance = (np.array(column) for column in zip(*branches)) if branches else ([], [], [])
        size = len(self.names)
        graph = coo_matrix((conductance, (rows, cols)), shape=(size, size)).tocsr()
        self.graph = (graph + graph.T).tocsr()

    def connected(self, reference, required):
        _, labels = connected_components(self.graph, directed=False)
        home = labels[self.index[reference]]
        for name in required:
            if labels[self.index[name]] != home:
                shown = name[1] if isinstance(name, tuple) else name
                raise NetlistError("%s is not connected to %s through resistors" % (shown, reference))
        return np.flatnonzero(labels == home)

    def reduced(self, reference, required):
        """Laplacian of the part connected to the reference, with the reference removed."""
        part = self.connected(reference, required)
        graph = self.graph[part][:, part]
        laplacian = (diags(np.asarray(graph.sum(axis=1)).ravel()) - graph).tocsr()
        inside = part != self.index[reference]
        order = {self.names[number]: position for position, number in enumerate(part[inside])}
        return csc_matrix(laplacian[inside][:, inside]), order


def effective_resistance(resistors, source, sinks):
    """Resistance from node group source to node group sinks, each group shorted."""
    source, sinks = set(source), set(sinks)
    if source & sinks:
        return 0.0

    # Every sink must reach the source before the sinks are shorted, or a floating one is hidden.
    label = " ".join(sorted(source))
    Network(resistors, {label: source}).connected(label, [("node", node) for node in sinks])

    network = Network(resistors, {label: source, "terminals": sinks})
    laplacian, order = network.reduced("terminals", [label])
    current = np.zeros(laplacian.shape[0])
    current[order[label]] = 1.0
    return float(splu(laplacian).solve(current)[order[label]])


def point_resistances(resistors, pin, nodes):
    """Resistance from the pin to each node on its own, the other nodes left open."""
    nodes = sorted(set(nodes) - {pin})
    network = Network(resistors, {pin: {pin}})
    laplacian, order = network.reduced(pin, [("node", node) for node in nodes])
    solver = splu(laplacian)
    result = {}
    for node in nodes:
        current = np.zeros(laplacian.shape[0])
        current[order[("node", node)]] = 1.0
        result[node] = float(solver.solve(current)[order[("node", node)]])
    return result


def spread(resistances):
    """Name and value of the lowest and highest resistance."""
    if not resistances:
        raise NetlistError("no terminal to compare")
    low = min(resistances, key=lambda node: (resistances[node], node))
    high = max(resistances, key=lambda node: (resistances[node], node))
    return (low, resistances[low]), (high, resistances[high])


# SECOND SOLVE IN NGSPICE
def spice_deck(resistors, pin, sinks):
    """Deck of the same network with the terminals tied to ground and 1 A into the pin."""
    sinks = set(sinks)

    def node(name):
        return "0" if name in sinks else name

    lines = ["strap resistance of %s" % pin]
    lines += ["R%d %s %s %.9g" % (number, node(r.a), node(r.b), r.value) for number, r in enumerate(resistors)
              if not {r.a, r.b} <= sinks]
    lines += ["Iin 0 %s 1" % pin, ".option rshunt=1e15", ".control", "op", "print v(%s)" % pin, ".endc", ".end", ""]
    return "\n".join(lines)


def spice_resistance(resistors, pin, sinks):
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "strap.sp"
        deck.write_text(spice_deck(resistors, pin, sinks))
        result = subprocess.run(["ngspice", "-b", "-n", deck.name], cwd=folder,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    match = re.search(r"^v\(%s\)\s*=\s*(\S+)" % re.escape(pin.lower()), result.stdout, re.MULTILINE)
    if result.returncode != 0 or not match:
        raise RuntimeError("ngspice gave no v(%s):\n%s" % (pin, result.stdout[-2000:]))
    return float(match.group(1))


# PA_SWITCH GROUPS
def channel_nodes(device):
    if len(device.nodes) != 4:
        raise NetlistError("%s has %d nodes, expected d g s b" % (device.name, len(device.nodes)))
    return device.nodes[0], device.nodes[2]


def terminals(devices, net):
    return {node for device in devices for node in channel_nodes(device) if net_of(node) == net}


def switch_groups(netlist):
    """Pin and terminal nodes of every strap figure of pa_switch."""
    switches = [device for device in netlist.devices if device.model == SWITCH]
    cascodes = [device for device in netlist.devices if device.model == CASCODE]
    if not switches or not cascodes:
        raise NetlistError("no %s or no %s in %s" % (SWITCH, CASCODE, netlist.name))
    side = {"p": [d for d in switches if net_of(d.nodes[1]) == "GP"],
            "n": [d for d in switches if net_of(d.nodes[1]) == "GN"]}
    if len(side["p"]) + len(side["n"]) != len(switches):
        raise NetlistError("a switch gate is on neither GP nor GN")

    groups = {}
    for label, net in (("outp", "OUTP"), ("outn", "OUTN")):
        groups[label] = (net, net, terminals(cascodes, net))
    for label in ("p", "n"):
        groups["vss_" + label] = ("VSS", "VSS", terminals(side[label], "VSS"))
    for label, net in (("gp", "GP"), ("gn", "GN")):
        groups[label] = (net, net, {device.nodes[1] for device in side[label[1]]})
    for label, (net, pin, nodes) in groups.items():
        if not nodes:
            raise NetlistError("no device terminal on %s for %s" % (net, label))
    return groups, side, cascodes


def switch_nodes(side, cascodes):
    """Cascode sources against switch drains on every internal node, per side."""
    figures = {}
    for label, devices in side.items():
        for net in sorted({net_of(node) for device in devices for node in channel_nodes(device)} - {"VSS"}):
            lower = terminals(devices, net)
            upper = terminals(cascodes, net)
            if not upper:
                raise NetlistError("no cascode on switch node %s" % net)
            figures["node_%s_%s" % (label, net)] = (net, upper, lower)
    return figures


def side_difference(p_side, n_side):
    """P less N over their mean."""
    return 2 * (p_side - n_side) / (p_side + n_side)


def measure(netlist, check_spice=False):
    groups, side, cascodes = switch_groups(netlist)
    rows = [("devices", len(netlist.devices)), ("resistors", len(netlist.resistors)),
            ("capacitors", netlist.capacitors)]
    checks = []
    for label, (net, pin, nodes) in groups.items():
        resistors = net_resistors(netlist, net)
        if pin not in {node for r in resistors for node in (r.a, r.b)}:
            raise NetlistError("pin node %s not found on net %s" % (pin, net))
        total = effective_resistance(resistors, {pin}, nodes)
        (_, low), (_, high) = spread(point_resistances(resistors, pin, nodes))
        rows += [("rstrap_%s_ohm" % label, total), ("terminals_%s" % label, len(nodes)),
                 ("rterminal_min_%s_ohm" % label, low), ("rterminal_max_%s_ohm" % label, high)]
        if check_spice and label == "outp":
            checks.append((label, total, spice_resistance(resistors, pin, nodes)))
    for label, (net, upper, lower) in switch_nodes(side, cascodes).items():
        rows.append(("r%s_ohm" % label, effective_resistance(net_resistors(netlist, net), upper, lower)))
    values = dict(rows)
    for label, p_side, n_side in (("out", "outp", "outn"), ("vss", "vss_p", "vss_n"), ("gate", "gp", "gn")):
        rows.append(("side_difference_%s" % label, side_difference(values["rstrap_%s_ohm" % p_side],
                                                                   values["rstrap_%s_ohm" % n_side])))
    for label, mine, spice in checks:
        rows += [("rstrap_%s_spice_ohm" % label, spice), ("rstrap_%s_spice_error" % label, mine / spice - 1)]
    return rows, checks


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.extracted")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--spice-check", action="store_true", help="solve the OUTP network again in ngspice")
    args = parser.parse_args(argv)
    try:
        rows, checks = measure(read_netlist(args.netlist), args.spice_check)
    except (OSError, NetlistError, RuntimeError) as error:
        print("extracted: %s" % error, file=sys.stderr)
        return 2
    for name, value in rows:
        print("%s = %s" % (name, value if isinstance(value, int) else "%.6g" % value))
    if any(abs(mine / spice - 1) > 0.01 for _, mine, spice in checks):
        print("extracted: strap resistance differs from ngspice by more than 1 %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
