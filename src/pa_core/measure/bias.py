import argparse
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pa_core import design
from . import simulator
from .extracted import NetlistError, net_of, parse_netlist

BENCHES = Path(__file__).resolve().parents[3] / "benches"
DECKS = {"dc": "bias_dc.sp", "ripple": "bias_ripple.sp"}
WORKERS = 2  # other work shares the machine, so never more than two ngspice runs at once

# CORNERS of the locked limits, with the VDDH points of the bias window
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", temp=27, vdd=1.2),
    "ss_hot": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", temp=85, vdd=1.08),
    "ff_cold": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", temp=-40, vdd=1.32),
}
VDDH_POINTS = (2.97, 3.3, 3.63)
RIPPLE_VDDH = (2.97, 3.63)

# SOA LIMITS of the PSP parameter files (VGS_MAX and the others), per limit class
LIMITS = {
    "sg13_lv_nmos": {"gate": 1.6, "vds": 1.6, "bulk": 1.6},
    "sg13_lv_pmos": {"gate": 1.6, "vds": 1.6, "bulk": 1.6},
    "sg13_hv_nmos": {"gate": 3.0, "vds": 3.0, "bulk": 1.6},
}
PAIRS = {"gate": (("g", "s"), ("g", "d"), ("g", "b")), "vds": (("d", "s"),), "bulk": (("d", "b"), ("s", "b"))}

F0 = 1.84e9
PERIOD = 1 / F0
CYCLES = 60
KEPT = 20


class BiasError(RuntimeError):
    pass


# RAW FILES

def read_raw(path):
    """Vectors of a binary ngspice raw file holding one real plot, by lower-case name."""
    return simulator.read_raw(path, error=BiasError)


# NGSPICE

def ngspice(folder, deck_text, files=()):
    """Run one deck in its own folder, single-threaded; the log is returned."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(simulator.spiceinit(BiasError), folder / ".spiceinit")
    design.write_include(folder)
    for name, text in files:
        (folder / name).write_text(text)
    (folder / "run.sp").write_text(deck_text)
    return simulator.ngspice(folder, "run.sp", error=BiasError)[0]


def corner_deck(text, corner, **params):
    """The deck with the corner's model sections, temperature and parameters put in."""
    spec = CORNERS[corner]
    sections = {"cornerMOSlv.lib": spec["mos"], "cornerMOShv.lib": spec["mos"], "cornerRES.lib": spec["res"],
                "cornerCAP.lib": spec["cap"]}
    lines = []
    found = set()
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0].lower() == ".lib" and fields[1] in sections:
            line = f".lib {fields[1]} {sections[fields[1]]}"
            found.add(fields[1])
        elif fields and fields[0].lower() == ".temp":
            line = f".temp {spec['temp']}"
            found.add(".temp")
        elif fields and fields[0].lower() == ".param":
            for name, value in params.items():
                line = re.sub(rf"(\b{name}\s*=\s*)[^\s]+", rf"\g<1>{value}", line)
        lines.append(line)
    missing = set(sections) - found
    if missing or ".temp" not in found:
        raise BiasError(f"the deck has no {', '.join(sorted(missing | ({'.temp'} - found)))} line")
    return "\n".join(lines) + "\n"


# TERMINAL VOLTAGES

@dataclass
class Terminals:
    key: str      # model and nets, so the fingers of one drawn device group together
    model: str
    nodes: dict   # terminal to node name of the simulated netlist


def bias_devices(netlist_text):
    """MOS devices of a flat bias netlist, with their d g s b nodes."""
    try:
        netlist = parse_netlist(netlist_text)
    except NetlistError as error:
        raise BiasError(f"cannot read the netlist: {error}")
    found = []
    for device in netlist.devices:
        if device.model not in LIMITS:
            continue
        if len(device.nodes) != 4:
            raise BiasError(f"{device.name}: a MOS needs four nodes")
        nodes = dict(zip("dgsb", device.nodes))
        # drain and source of a finger may come out swapped, so they are sorted
        nets = {terminal: net_of(node).upper() for terminal, node in nodes.items()}
        ends = "/".join(sorted((nets["d"], nets["s"])))
        key = f"{device.model} g={nets['g']} b={nets['b']} ds={ends}"
        found.append(Terminals(key, device.model, nodes))
    if not found:
        raise BiasError("the netlist holds no MOS device")
    return netlist, found


def terminal_worst(devices, voltage):
    """Largest |V| per limit class of each device group; voltage(node) gives a node voltage."""
    worst = {}
    for device in devices:
        values = {terminal: voltage(node) for terminal, node in device.nodes.items()}
        entry = worst.setdefault(device.key, {"model": device.model, "gate": 0.0, "vds": 0.0, "bulk": 0.0})
        for kind, pairs in PAIRS.items():
            for a, b in pairs:
                entry[kind] = max(entry[kind], abs(values[a] - values[b]))
    return worst


def over_limit(worst):
    """Every (device, class, value, limit) over its SOA limit."""
    found = []
    for key, entry in worst.items():
        for kind in PAIRS:
            limit = LIMITS[entry["model"]][kind]
            if entry[kind] > limit:
                found.append((key, kind, entry[kind], limit))
    return found


# DC BENCH

def dc_point(folder, deck, netlist_text, corner, vddh):
    text = corner_deck(deck, corner, vddh=vddh, vddd=CORNERS[corner]["vdd"])
    ngspice(folder, text, [("pa_bias.spice", netlist_text)])
    return read_raw(Path(folder) / "dc.raw")


TOP_NODES = ("vcas", "vddh", "vddd", "0")  # XDUT pins of the dc bench, in the port order


def dc_figures(vectors, ports, devices):
    """VCAS, the VDDH current and the worst terminal voltages of one operating point."""
    outside = {port.lower(): node for port, node in zip(ports, TOP_NODES)}

    def voltage(node):
        name = outside.get(node.lower())
        if name == "0":
            return 0.0
        key = f"v({name})" if name else f"v(xdut.{node.lower()})"
        if key not in vectors:
            raise BiasError(f"the run saved no {key}")
        return float(vectors[key][-1])

    if "i(vddh)" not in vectors:
        raise BiasError("the run saved no i(vddh)")
    return voltage(ports[0]), -float(vectors["i(vddh)"][-1]), terminal_worst(devices, voltage)


def dc(folder, netlist):
    netlist_text = Path(netlist).read_text()
    parsed, devices = bias_devices(netlist_text)
    if [port.upper() for port in parsed.ports] != ["VCAS", "VDDH", "VDDD", "VSS"]:
        raise BiasError(f"{netlist}: ports {' '.join(parsed.ports)}, not VCAS VDDH VDDD VSS")
    deck = (BENCHES / DECKS["dc"]).read_text()
    points = [(corner, vddh) for corner in CORNERS for vddh in VDDH_POINTS]

    def one(point):
        corner, vddh = point
        vectors = dc_point(Path(folder) / f"{corner}_{vddh}", deck, netlist_text, corner, vddh)
        return dc_figures(vectors, parsed.ports, devices)

    with ThreadPoolExecutor(WORKERS) as pool:
        results = list(pool.map(one, points))
    return dict(zip(points, results))


def dc_report(results, target):
    rows = []
    errors = []
    worst_all = {}
    for (corner, vddh), (vcas, current, worst) in results.items():
        rows.append((f"vcas_v {corner} {vddh}", vcas))
        rows.append((f"ibias_ua {corner} {vddh}", current * 1e6))
        errors.append(abs(vcas - target))
        for key, entry in worst.items():
            merged = worst_all.setdefault(key, dict(entry))
            for kind in PAIRS:
                merged[kind] = max(merged[kind], entry[kind])
    currents = [current for _, current, _ in results.values()]
    summary = [("vcas_error_v", max(errors)), ("ibias_min_ua", 1e6 * min(currents)),
               ("ibias_max_ua", 1e6 * max(currents))]
    for key, entry in sorted(worst_all.items()):
        for kind in PAIRS:
            summary.append((f"{kind}_v {key}", entry[kind]))
    return rows, summary, over_limit(worst_all)


# RIPPLE BENCH

def ripple_figures(vectors, target):
    """Peak-to-peak of VCAS and its largest distance from the target over the last KEPT cycles."""
    for name in ("time", "v(vcas)"):
        if name not in vectors:
            raise BiasError(f"the run saved no {name}")
    time, vcas = vectors["time"], vectors["v(vcas)"]
    if time[-1] < CYCLES * PERIOD * (1 - 1e-6):
        raise BiasError(f"transient stopped at {time[-1]:.4g} s")
    kept = time >= (CYCLES - KEPT) * PERIOD
    if kept.sum() < KEPT * 16:
        raise BiasError(f"only {kept.sum()} points in the last {KEPT} cycles")
    window = vcas[kept]
    return float(window.max() - window.min()), float(np.max(np.abs(window - target)))


def ripple(folder, bias_netlist, switch_netlist, target):
    deck = (BENCHES / DECKS["ripple"]).read_text()
    files = [("pa_bias.spice", Path(bias_netlist).read_text()), ("pa_switch.spice", Path(switch_netlist).read_text())]
    points = [(corner, vddh) for corner in CORNERS for vddh in RIPPLE_VDDH]

    def one(point):
        corner, vddh = point
        run = Path(folder) / f"{corner}_{vddh}"
        ngspice(run, corner_deck(deck, corner, vddh=vddh, vddd=CORNERS[corner]["vdd"], vdd=CORNERS[corner]["vdd"]), files)
        return ripple_figures(read_raw(run / "tran.raw"), target)

    with ThreadPoolExecutor(WORKERS) as pool:
        return dict(zip(points, pool.map(one, points)))


def main(argv=None):
    from pa_core.cells import bias_target

    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.bias")
    parser.add_argument("bench", choices=sorted(DECKS))
    parser.add_argument("netlist", type=Path, help="pa_bias netlist, schematic or extracted")
    parser.add_argument("--switch", type=Path, help="pa_switch netlist, for the ripple bench")
    parser.add_argument("--run", type=Path, required=True, help="run folder")
    args = parser.parse_args(argv)
    target = float(bias_target().split()[0])
    try:
        if args.bench == "dc":
            rows, summary, over = dc_report(dc(args.run.resolve(), args.netlist.resolve()), target)
            for name, value in rows + summary:
                print(f"{name} = {value:.6g}")
            for key, kind, value, limit in over:
                print(f"bias: {key} {kind} {value:.3f} V over {limit} V", file=sys.stderr)
            return 1 if over else 0
        if args.switch is None:
            parser.error("the ripple bench needs --switch")
        results = ripple(args.run.resolve(), args.netlist.resolve(), args.switch.resolve(), target)
        for (corner, vddh), (peak, excursion) in results.items():
            print(f"vcas_ripple_pp_v {corner} {vddh} = {peak:.6g}")
            print(f"vcas_excursion_v {corner} {vddh} = {excursion:.6g}")
        print(f"vcas_excursion_worst_v = {max(value[1] for value in results.values()):.6g}")
        return 0
    except (OSError, BiasError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
