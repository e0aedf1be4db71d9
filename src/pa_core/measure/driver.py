import argparse
import re
import shutil
import sys
import tomllib
from pathlib import Path

import numpy as np

from pa_core import design
from . import simulator
from .bench import CYCLES, KEPT, PERIOD

ROOT = Path(__file__).resolve().parents[3]
DECK = ROOT / "benches" / "driver_tran.sp"
LIMITS = ROOT / "signoff" / "pa_core.limits.toml"
POINTS = 512  # resampled points per cycle
DRIVER_NET = "xdrv"


class DriverError(RuntimeError):
    pass


# RAW FILE

def read_raw(path):
    """Vectors of a binary ngspice raw file holding exactly one real plot over time."""
    return simulator.read_raw(path, axis="time", error=DriverError)


# WAVEFORM FIGURES

def window(wave, cycles=KEPT, total=CYCLES, period=PERIOD):
    """Uniform grid over the last `cycles` of the run."""
    stop = wave["time"][-1]
    if stop < total * period * (1 - 1e-6):
        raise DriverError(f"transient stopped at {stop:.4g} s, before {total} cycles")
    start = (total - cycles) * period
    return start + np.arange(cycles * POINTS + 1) * period / POINTS


def level_crossings(time, values, level, direction):
    """Times at which `values` passes `level` going up (+1) or down (-1), by linear interpolation."""
    above = values >= level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    first, second = values[index], values[index + 1]
    fraction = (level - first) / (second - first)
    return time[index] + fraction * (time[index + 1] - time[index])


def edge_times(time, values, rail, direction):
    """10 to 90 % times of every whole rising (+1) or falling (-1) edge, against the rails 0 and `rail`."""
    low, high = 0.1 * rail, 0.9 * rail
    start_level, end_level = (low, high) if direction > 0 else (high, low)
    starts = level_crossings(time, values, start_level, direction)
    ends = level_crossings(time, values, end_level, direction)
    found = []
    for end in ends:
        before = starts[starts < end]
        if before.size:
            found.append(end - before[-1])
    if not found:
        raise DriverError("no whole %s edge between 10 and 90 %% of %.3g V" % (
            "rising" if direction > 0 else "falling", rail))
    return np.array(found)


def crossing_offsets(time, plus, minus, rail):
    """Voltage at each crossing of the two gates, as percent of the rail away from mid-rail."""
    difference = plus - minus
    found = []
    for direction in (1, -1):
        for moment in level_crossings(time, difference, 0.0, direction):
            voltage = np.interp(moment, time, plus)
            found.append(100 * (voltage - rail / 2) / rail)
    if not found:
        raise DriverError("the two gates never cross")
    return np.array(found)


def worst_crossing(offsets):
    """A crossing below mid-rail is the one that matters, else the one furthest above it."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size == 0:
        raise DriverError("no crossing to judge")
    return float(offsets.min()) if offsets.min() < 0 else float(offsets.max())


def skews(time, plus, minus, rail, period=PERIOD):
    """Lag of each edge of the minus side behind the same edge of the plus side half a period earlier."""
    found = []
    for direction in (1, -1):
        plus_edges = level_crossings(time, plus, rail / 2, direction)
        minus_edges = level_crossings(time, minus, rail / 2, direction)
        if not minus_edges.size:
            continue
        for edge in plus_edges:
            lag = minus_edges - edge - period / 2
            nearest = lag[np.argmin(abs(lag))]
            if abs(nearest) < period / 4:
                found.append(nearest)
    if not found:
        raise DriverError("no pair of like edges on the two sides")
    return np.array(found)


def worst_magnitude(values):
    """The value furthest from zero, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise DriverError("no value to judge")
    return float(values[np.argmax(abs(values))])


def junction_forward(wave, nodes, vss, vdd):
    """Largest forward bias of a drain or source junction on the named nodes, clipped at zero, and its node."""
    worst, where = 0.0, None
    for node in nodes:
        key = f"v({node})"
        if key not in wave:
            raise DriverError(f"no vector {key} in the run")
        values = wave[key]
        forward = max(float(np.max(vss - values)), float(np.max(values - vdd)), 0.0)
        if where is None or forward > worst:
            worst, where = forward, node
    if where is None:
        raise DriverError("no node to judge for junction forward bias")
    return worst, where


def rms(values):
    return float(np.sqrt(np.mean(np.square(values))))


# BENCH FIGURES

def vector(wave, name):
    if name not in wave:
        raise DriverError(f"no vector {name} in the run")
    return wave[name]


def figures(wave, rail, stage_nets):
    """Every figure of the driver bench, over the last cycles of the run."""
    grid = window(wave)
    axis = wave["time"]
    inside = axis >= grid[0]
    time = axis[inside]
    gates = {side: vector(wave, f"v(g{side})")[inside] for side in "pn"}

    rows = []
    for side in "pn":
        for direction, word in ((1, "rise"), (-1, "fall")):
            rows.append((f"g{side}_{word}_ps", 1e12 * float(edge_times(time, gates[side], rail, direction).max())))
    offsets = crossing_offsets(time, gates["p"], gates["n"], rail)
    rows.append(("crossing_error_pct", worst_crossing(offsets)))
    rows.append(("crossing_least_pct", float(offsets.min())))  # the margin to mid-rail
    rows.append(("drive_skew_ps", 1e12 * worst_magnitude(skews(time, gates["p"], gates["n"], rail))))

    supply = np.interp(grid, axis, -vector(wave, "v(vddd)") * vector(wave, "i(vddd)"))
    rows.append(("driver_power_mw", 1e3 * float(np.mean(supply[:-1]))))
    for side in "pn":
        current = np.interp(grid, axis, vector(wave, f"i(vg{side})"))
        rows.append((f"gate_current_{side}_ma", 1e3 * rms(current[:-1])))

    nodes = [f"{DRIVER_NET}.{net.lower()}" for net in stage_nets if net not in ("GP", "GN")] + ["gp", "gn"]
    sliced = {key: values[inside] for key, values in wave.items()}
    forward, node = junction_forward(sliced, nodes, 0.0, rail)
    rows.append(("junction_forward_v", forward))
    return rows, node


# CORNERS AND RUNS

def corners(path=LIMITS):
    path = Path(path)
    if not path.is_file():
        raise DriverError(f"no limits file {path}")
    found = {}
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        found[corner["name"]] = dict(process=corner["process"], vdd=float(corner["vdd"]), temp=float(corner["temp"]))
    if not found:
        raise DriverError(f"{path} lists no corner")
    return found


def substitute(text, pattern, replacement):
    lines, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise DriverError(f"the deck must hold one line matching {pattern!r}, not {count}")
    return lines


def render(deck_text, corner):
    text = substitute(deck_text, r"^\.lib cornerMOSlv\.lib mos_tt$", f".lib cornerMOSlv.lib mos_{corner['process']}")
    text = substitute(text, r"^\.lib cornerMOShv\.lib mos_tt$", f".lib cornerMOShv.lib mos_{corner['process']}")
    text = substitute(text, r"^\.temp 27$", f".temp {corner['temp']:g}")
    return substitute(text, r"^\.param vddd=1\.2$", f".param vddd={corner['vdd']:g}")


def prepare(folder, corner, files, deck=DECK):
    """Fresh run folder with the deck at the corner and each netlist under the name the deck includes."""
    spiceinit = simulator.spiceinit(DriverError)
    for needed in [deck, *files.values()]:
        if not Path(needed).is_file():
            raise DriverError(f"missing {needed}")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / Path(deck).name).write_text(render(Path(deck).read_text(), corner))
    for name, source in files.items():
        shutil.copy(source, folder / name)
    shutil.copy(spiceinit, folder / ".spiceinit")
    design.write_include(folder)
    return folder / Path(deck).name


def ngspice(folder, deck_name, timeout=600):
    return simulator.ngspice(folder, deck_name, error=DriverError, timeout=timeout)[1]


def stage_nets_of(netlist_text):
    """Output nets of the driver stages, from the drain and source nets of its subcircuit.

    Magic names each device terminal of a labelled net NET__labelNxtM and writes drain and source in either
    order, so terminals are taken back to their net, and the supplies are left out.
    """
    body = re.search(r"^\.subckt pa_driver\b.*?^\.ends", netlist_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise DriverError("no pa_driver subcircuit in the driver netlist")
    lines = body.group(0).splitlines()
    ports = lines[0].split()[2:]
    supplies = {port.upper() for port in ports if port.upper() not in ("GP", "GN", "INP", "INN")}
    nets = []
    for line in lines[1:-1]:
        parts = line.split()
        if len(parts) >= 6 and parts[0].upper().startswith("X") and parts[5].startswith("sg13_lv_"):
            for terminal in (parts[1], parts[3]):
                net = terminal.split("__label")[0]
                if net.upper() not in supplies and net not in nets:
                    nets.append(net)
    if not nets:
        raise DriverError("the pa_driver subcircuit holds no driver device")
    return nets


def run(corner_name, folder, driver, switch, timeout=600):
    table = corners()
    if corner_name not in table:
        raise DriverError(f"no corner {corner_name} among {', '.join(sorted(table))}")
    corner = table[corner_name]
    deck = prepare(folder, corner, {"pa_driver.spice": driver, "pa_switch.spice": switch})
    wall = ngspice(folder, deck.name, timeout=timeout)
    wave = read_raw(Path(folder) / "driver.raw")
    rows, node = figures(wave, corner["vdd"], stage_nets_of(Path(driver).read_text()))
    return rows + [("wall_s", wall)], node


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.measure.driver")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--driver", type=Path, default=ROOT / "build" / "spice" / "pa_driver.spice")
    parser.add_argument("--switch", type=Path, default=ROOT / "build" / "spice" / "pa_switch.spice")
    parser.add_argument("--run", type=Path, help="run folder, emptied first")
    parser.add_argument("--timeout", type=int, default=600, help="seconds; the extracted netlists need about 30 min")
    args = parser.parse_args(argv)
    folder = args.run or ROOT / "build" / "benches" / f"driver_{args.corner}"
    try:
        rows, node = run(args.corner, folder.resolve(), args.driver.resolve(), args.switch.resolve(), args.timeout)
    except (OSError, DriverError, ValueError) as error:
        print(f"driver: {error}", file=sys.stderr)
        return 2
    for name, value in rows:
        print(f"{name} = {value:.6g}")
    print(f"junction_node: {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
