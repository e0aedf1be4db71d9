import argparse
import itertools
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from sg13prims.bias import RPPD_HEAD, RPPD_KAPPA, RPPD_SHEET, RPPD_WIDTH_GROWTH
from sg13prims.quantities import ParamError

from pa_core import design

from .measure.bias import CORNERS, LIMITS, PAIRS, VDDH_POINTS, WORKERS, BiasError, ngspice, read_raw

ROOT = Path(__file__).resolve().parents[2]
RESULT = Path(__file__).resolve().parent / "bias_stack.toml"
RUNS = ROOT / "build" / "bias_design"


def vcas_target():
    return design.values()["bias"]["vcas_v"]

# DRAWING LIMITS
RPPD_WIDTH = 1.0          # um, drawn
RPPD_SPACE = 0.18         # um between stripes, the PCell minimum
STRIPE_MAX = 20.0         # um, longest rppd stripe
# The stack fingers are twice the 10 um W range of the model card, because in range the finger count for 10 mV
# is 30. tests/test_bias.py holds one 20 um finger within 5 mV of two 10 um fingers.
FINGER_MAX = 20.0         # um, widest MOS finger that MosArray draws

# DEVICE INSTANCES
# Magic extracts every MOS finger, MIM and rppd as its own instance, and the transient time of the block grows
# with them. The block holds 400 or fewer, and pa_bias has a share of 50. The search takes 45 of them, so the
# block keeps a few in hand.
INSTANCES = 45
INSTANCE_SHARE = 50
STACK_FINGERS = 13
RESISTORS = 2

# SEARCH BOUNDS
RP_RANGE = (1000.0, 40000.0)
RP_STEP = 10.0
CURRENT_RANGE = (21e-6, 48e-6)  # the 20 to 50 uA window, less a margin for the extracted wiring
MARGIN = 0.8  # share of the SOA limit a stack may use at DC, to leave room for ripple and mismatch


@dataclass(frozen=True)
class Stack:
    """Diode stack under the peaking resistor: M1 is the top device, the rest are diodes."""

    devices: tuple   # (model, w um, l um) from the top down
    wells: str       # "shared": M1 and M2 in one well at M2's source; "own": each upper device on its source
    resistance: float  # ohm, VDDH to X1

    def nets(self):
        """Drain, gate, source and bulk net of each device."""
        count = len(self.devices)
        nodes = [f"X{index + 2}" for index in range(count - 1)] + ["VSS"]
        found = [("VCAS", "X1", nodes[0], None)]
        for index in range(1, count):
            found.append((nodes[index - 1], nodes[index - 1], nodes[index], None))
        bulks = []
        for index, (drain, gate, source, _) in enumerate(found):
            if source == "VSS":
                bulks.append("VSS")
            elif self.wells == "shared" and index < 2:
                bulks.append(found[1][2])
            else:
                bulks.append(source)
        return [(drain, gate, source, bulk) for (drain, gate, source, _), bulk in zip(found, bulks)]

    def label(self):
        parts = [f"{model.split('_')[1]}{w:g}/{l:g}" for model, w, l in self.devices]
        return f"{' '.join(parts)} {self.wells} R={self.resistance / 1e3:g}k"


def rppd_length(resistance, width=RPPD_WIDTH, bends=0, space=RPPD_SPACE):
    """Stripe length l of an rppd of this resistance; the model's leff counts the bends."""
    weff = width + RPPD_WIDTH_GROWTH
    squares = (resistance - 2 * RPPD_HEAD / width) / RPPD_SHEET
    leff = squares * weff
    return (leff - (2 / RPPD_KAPPA * weff + space) * bends) / (bends + 1)


def rppd_geometry(resistance, width=RPPD_WIDTH, space=RPPD_SPACE):
    """Width, stripe length and bends of an rppd folded into stripes of at most STRIPE_MAX."""
    weff = width + RPPD_WIDTH_GROWTH
    leff = (resistance - 2 * RPPD_HEAD / width) / RPPD_SHEET * weff
    bends = max(0, math.ceil(leff / STRIPE_MAX) - 1)
    length = round(rppd_length(resistance, width, bends, space), 2)
    return {"w": width, "l": length, "b": bends, "ps": space}


def fingers(width):
    return max(1, math.ceil(width / FINGER_MAX - 1e-9))


# DECKS

def rppd_line(name, a, b, resistance, drawn):
    if drawn:
        geometry = rppd_geometry(resistance)
        return f"{name} {a} {b} 0 rppd w={geometry['w']}u l={geometry['l']}u b={geometry['b']} ps={geometry['ps']}u"
    return f"{name} {a} {b} 0 rppd w={RPPD_WIDTH}u l={rppd_length(resistance):.4f}u b=0"


def stack_lines(stack, prefix, peaking, drawn=False):
    """One candidate; drawn puts in the folded resistors of the layout."""
    lines = [f"VI{prefix} vddh {prefix}top 0",
             rppd_line(f"XR{prefix}", f"{prefix}top", f"{prefix}x1", stack.resistance, drawn),
             rppd_line(f"XP{prefix}", f"{prefix}x1", f"{prefix}vcas", peaking, drawn)]
    for index, ((model, width, length), nets) in enumerate(zip(stack.devices, stack.nets())):
        nodes = " ".join("0" if net == "VSS" else f"{prefix}{net.lower()}" for net in nets)
        lines.append(f"XM{prefix}_{index} {nodes} {model} w={width}u l={length}u ng={fingers(width)}")
    nets = sorted({net.lower() for nets in stack.nets() for net in nets if net != "VSS"} | {"x1", "vcas"})
    lines.append(f".save i(vi{prefix}) " + " ".join(f"v({prefix}{net})" for net in nets))
    return lines


def deck(stacks, peakings, corner, drawn=False):
    spec = CORNERS[corner]
    lines = [f"bias stack search at {corner}",
             f".lib cornerMOSlv.lib {spec['mos']}", f".lib cornerMOShv.lib {spec['mos']}",
             f".lib cornerRES.lib {spec['res']}", f".temp {spec['temp']}",
             f"VDDH vddh 0 {VDDH_POINTS[0]}"]
    for index, (stack, peaking) in enumerate(zip(stacks, peakings)):
        lines += stack_lines(stack, f"c{index}", peaking, drawn)
    low, high = VDDH_POINTS[0], VDDH_POINTS[-1]
    step = (high - low) / (len(VDDH_POINTS) - 1)
    lines += [".control", "set num_threads=1", "set filetype=binary",
              f"dc VDDH {low} {high + step / 10} {step}", "write dc.raw", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@dataclass
class Outcome:
    vcas: np.ndarray     # per point, corners in CORNERS order, VDDH points inside
    x1: np.ndarray
    current: np.ndarray
    worst: dict          # limit class to largest share of its limit over devices and points
    nodes: list          # node voltages per point


def evaluate(stacks, peakings, folder, drawn=False):
    """Simulate every stack at every corner and VDDH point in one deck per corner."""

    def one(corner):
        text = deck(stacks, peakings, corner, drawn)
        run = Path(folder) / corner
        ngspice(run, text)
        vectors = read_raw(run / "dc.raw")
        sweep = vectors["v(v-sweep)"] if "v(v-sweep)" in vectors else vectors.get("v-sweep")
        if sweep is None or len(sweep) != len(VDDH_POINTS) or not np.allclose(sweep, VDDH_POINTS, atol=1e-6):
            raise BiasError(f"{corner}: the sweep did not reach the VDDH points {VDDH_POINTS}")
        return vectors

    with ThreadPoolExecutor(WORKERS) as pool:
        per_corner = list(pool.map(one, CORNERS))

    outcomes = []
    for index, stack in enumerate(stacks):
        prefix = f"c{index}"

        def series(name):
            return np.concatenate([vectors[name] for vectors in per_corner])

        voltages = {}
        for net in {net for nets in stack.nets() for net in nets} | {"X1", "VCAS"}:
            voltages[net] = np.zeros(len(CORNERS) * len(VDDH_POINTS)) if net == "VSS" else \
                series(f"v({prefix}{net.lower()})")
        share = {kind: 0.0 for kind in PAIRS}
        for (model, _, _), nets in zip(stack.devices, stack.nets()):
            terminal = dict(zip("dgsb", nets))
            for kind, pairs in PAIRS.items():
                for a, b in pairs:
                    value = np.max(np.abs(voltages[terminal[a]] - voltages[terminal[b]])) / LIMITS[model][kind]
                    share[kind] = max(share[kind], float(value))
        current = series(f"i(vi{prefix})")
        outcomes.append(Outcome(voltages["VCAS"], voltages["X1"], current, share, voltages))
    return outcomes


# CHOICE OF RP

def best_peaking(x1, current, vcas_at, peaking_at, target):
    """Rp with the least worst |VCAS - target|, from VCAS = X1 - I Rp at the simulated points."""
    # the simulated VCAS differs from X1 - I Rp only by M1's drain conductance, kept as an offset
    offset = vcas_at - (x1 - current * peaking_at)
    grid = np.arange(RP_RANGE[0], RP_RANGE[1] + RP_STEP / 2, RP_STEP)
    errors = np.max(np.abs(x1[None, :] + offset[None, :] - np.outer(grid, current) - target), axis=1)
    best = int(np.argmin(errors))
    return float(grid[best]), float(errors[best])


def stack_fingers(stack):
    return sum(fingers(width) for _, width, _ in stack.devices)


def accept(outcome):
    if outcome.current.min() < CURRENT_RANGE[0] or outcome.current.max() > CURRENT_RANGE[1]:
        return False
    return all(share <= MARGIN for share in outcome.worst.values())


# GRID

HV = "sg13_hv_nmos"
LV = "sg13_lv_nmos"
UPPER = [(HV, w, l) for w, l in itertools.product((40, 60, 80, 100), (0.45, 0.7, 1.0, 2.0))]
LOWER = [(HV, w, l) for w, l in itertools.product((40, 60, 80, 100), (0.45, 0.7, 1.0))] + \
        [(LV, w, l) for w, l in itertools.product((20, 40), (0.5, 1.0, 2.0))]
RESISTANCES = (35e3, 40e3, 45e3)
REFERENCE_PEAKING = 6000.0
KEEP = 24


def candidates():
    for upper, lower, wells, resistance in itertools.product(UPPER, LOWER, ("shared", "own"), RESISTANCES):
        yield Stack((upper, upper, lower), wells, resistance)
    for upper, lower, resistance in itertools.product(UPPER, LOWER[12:], RESISTANCES):
        yield Stack((upper, upper, lower, lower), "shared", resistance)


def search(folder=RUNS, target=None, verbose=True):
    target = vcas_target() if target is None else target
    stacks = [stack for stack in candidates() if stack_fingers(stack) <= STACK_FINGERS]
    first = evaluate(stacks, [REFERENCE_PEAKING] * len(stacks), Path(folder) / "grid")
    ranked = []
    for stack, outcome in zip(stacks, first):
        if not accept(outcome):
            continue
        peaking, error = best_peaking(outcome.x1, outcome.current, outcome.vcas, REFERENCE_PEAKING, target)
        ranked.append((error, stack, peaking))
    ranked.sort(key=lambda item: (item[0], item[1].label()))

    # the chosen Rp moves M1's drain, so the best are simulated again at their own Rp
    chosen = ranked[:KEEP]
    second = evaluate([stack for _, stack, _ in chosen], [peaking for _, _, peaking in chosen],
                      Path(folder) / "check")
    final = []
    for (_, stack, peaking), outcome in zip(chosen, second):
        peaking, _ = best_peaking(outcome.x1, outcome.current, outcome.vcas, peaking, target)
        final.append((stack, peaking))
    third = evaluate([stack for stack, _ in final], [peaking for _, peaking in final], Path(folder) / "final",
                     drawn=True)
    results = []
    for (stack, peaking), outcome in zip(final, third):
        error = float(np.max(np.abs(outcome.vcas - target)))
        results.append((error, stack, peaking, outcome, accept(outcome)))
        if verbose:
            print(f"{error * 1e3:6.1f} mV  Rp={peaking:7.0f}  I={outcome.current.min() * 1e6:5.1f}.."
                  f"{outcome.current.max() * 1e6:5.1f} uA  soa={max(outcome.worst.values()):.2f}  "
                  f"{'ok ' if accept(outcome) else 'out'}  {stack.label()}")
    results.sort(key=lambda item: (not item[4], item[0], item[1].label()))
    return results


# DECOUPLING

# The start of the drive and of VPA puts about 1.3 pC on the cascode gates, which the stack removes through some
# kohm, so the decoupling is sized on the last 20 cycles of the ripple bench and not on the 1.84 GHz ripple alone.
# The gate fingers left by the instance count are made as long as the model card allows, and the MIM row over
# the gate nest holds the rest.
GATE_MODEL = "sg13_hv_nmos"
GATE_LENGTHS = (10.0,)              # um, the top of the L range of the model card
GATE_FINGER_WIDTHS = (10.0, 20.0)   # um
GATE_ROWS = range(1, 9)
SPACE_STEP = 5.0                    # um of bare p-well added above the rows
SPACE_MAX = 150.0
AREA_MAX = 35000.0        # um2, the area budget of the whole of pa_core
EXCURSION_BUDGET = 0.0435  # V, the 0.05 V window less 6.5 mV, about the ripple extraction added at 1.76 V


@dataclass
class Decap:
    rows: int
    finger: float
    length: float
    fingers: int
    space: float
    width: float = 0.0         # um, gate nest opening, 0 for as wide as the stack row or the rows
    mim_count: int = 1
    mim_width: float = 10.0
    mim_length: float = 10.0
    area: float = 0.0          # um2 of the whole cell
    capacitance: float = 0.0   # pF
    instances: int = 0         # MOS fingers, MIMs and resistors of the whole cell

    def section(self):
        return {"mim_w_um": self.mim_width, "mim_l_um": self.mim_length, "mim_count": self.mim_count,
                "gate_model": GATE_MODEL, "gate_l_um": self.length, "gate_finger_um": self.finger,
                "gate_fingers": self.fingers, "gate_rows": self.rows, "gate_space_um": self.space,
                "nest_width_um": self.width}

    def label(self):
        return f"{self.rows}x{self.fingers}x{self.finger:g}x{self.length:g}+{self.space:g}"


def mim_tiling(frame, gap, area_max):
    """Fewest MIM columns over the frame that keep each MIM under the area limit."""
    length = math.floor(frame.height() * 100 + 1e-6) / 100
    for count in range(1, 9):
        width = math.floor((frame.width() - (count - 1) * gap) / count * 100 + 1e-6) / 100
        if width * length <= area_max:
            return count, width, length
    raise BiasError(f"no MIM tiling of {frame.width():.1f} by {frame.height():.1f} um")


def instance_count(design):
    """MOS fingers, MIMs and resistors of a result file with its decoupling."""
    decap = design["decap"]
    return (sum(device["fingers"] for device in design["device"]) + RESISTORS + decap["mim_count"]
            + decap["gate_rows"] * decap["gate_fingers"])


def decap_candidates(design, instances=INSTANCES):
    """Every row count, finger count and gate nest height of the grid within the instance count."""
    from pa_core.cells import bias_values
    from sg13prims.bias import MIM_AREA_MAX, MIM_GAP, CascodeBias, decoupling_pf

    if instances > INSTANCE_SHARE:
        raise BiasError(f"{instances} instances are above the share of {INSTANCE_SHARE} that pa_bias has")
    target = f"{design['target_v']} V"
    stack = sum(device["fingers"] for device in design["device"])
    gates = instances - stack - RESISTORS - 1
    if gates < 1:
        raise BiasError(f"the stack leaves no instance of the {instances} for the gate capacitor")

    def bias(decap):
        return CascodeBias(name="pa_bias", **bias_values(dict(design, decap=decap.section()), target))

    # the stack row is drawn once, the nest and MIM frame follow from it
    row = bias(Decap(1, GATE_FINGER_WIDTHS[-1], GATE_LENGTHS[-1], 1, 0.0)).plan()
    spaces = [0.0] + [SPACE_STEP * step for step in range(1, int(SPACE_MAX / SPACE_STEP) + 1)]
    found = []
    for finger, length, rows in itertools.product(GATE_FINGER_WIDTHS, GATE_LENGTHS, GATE_ROWS):
        for count in range(1, gates // rows + 1):
            for space in spaces:
                decap = Decap(rows, finger, length, count, space)
                try:
                    frame = bias(decap).frame(row["stack"], row["tap"])
                except ParamError:
                    continue
                try:
                    decap.mim_count, decap.mim_width, decap.mim_length = mim_tiling(frame["mim"], MIM_GAP,
                                                                                    MIM_AREA_MAX)
                except BiasError:
                    break
                decap.instances = stack + RESISTORS + decap.mim_count + rows * count
                # the cell spans the plate, from the left end of the tracks and the stack bottom to the nest top
                decap.area = (frame["right"] - frame["start"]) * (frame["outline"].top - frame["stack"].bottom)
                if decap.instances > instances or decap.area > AREA_MAX:
                    break
                decap.capacitance = decoupling_pf(decap.mim_count, decap.mim_width, decap.mim_length,
                                                  rows * count * finger * length)
                found.append(decap)
    if not found:
        raise BiasError(f"no gate capacitor of the grid fits {instances} instances and {AREA_MAX:.0f} um2")
    return sorted(found, key=lambda item: (item.area, -item.capacitance, item.label()))


def front(candidates):
    """Candidates in order of area that each hold more capacitance than every smaller one."""
    kept = []
    for decap in candidates:
        if not kept or decap.capacitance > kept[-1].capacitance + 1e-9:
            kept.append(decap)
    return kept


def first_passing(count, passes):
    """Least index below count for which passes holds, if passes is monotone in the index; None if none does."""
    low, high = 0, count
    while low < high:
        middle = (low + high) // 2
        if passes(middle):
            high = middle
        else:
            low = middle + 1
    return low if low < count else None


def size_decap(text, folder=RUNS, instances=INSTANCES):
    """Smallest cell of the grid whose worst VCAS excursion in the ripple bench stays within the budget."""
    import tomllib

    from .cells import bias_values, pa_switch
    from .measure.bias import ripple
    from sg13prims.bias import CascodeBias

    design = tomllib.loads(text)
    target = f"{design['target_v']} V"
    switch = Path(folder) / "pa_switch.spice"
    switch.parent.mkdir(parents=True, exist_ok=True)
    switch.write_text(pa_switch().spice())

    # The excursion falls as the capacitance grows, so the front of area against capacitance is bisected.
    cells = front(decap_candidates(design, instances))
    measured = {}

    def passes(index):
        decap = cells[index]
        bias = CascodeBias(name="pa_bias", **bias_values(dict(design, decap=decap.section()), target))
        try:
            bias.layout()
        except ParamError as error:
            raise BiasError(f"decap {decap.label()} is not drawn: {error}") from error
        netlist = Path(folder) / f"pa_bias_{decap.label()}.spice"
        netlist.write_text(bias.spice())
        results = ripple(Path(folder) / f"ripple_{decap.label()}", netlist, switch, design["target_v"])
        worst = max(excursion for _, excursion in results.values())
        ripple_pp = max(peak for peak, _ in results.values())
        measured[index] = (worst, ripple_pp)
        print(f"decap {decap.rows} rows of {decap.fingers} x {decap.finger:g} um / {decap.length:g} um, "
              f"{decap.space:g} um above, {decap.mim_count} MIM of {decap.mim_width:g} x {decap.mim_length:g} um: "
              f"{decap.capacitance:.1f} pF, {decap.area:.0f} um2, {decap.instances} instances, "
              f"worst excursion {worst * 1e3:.1f} mV, ripple {ripple_pp * 1e3:.1f} mV", flush=True)
        return worst <= EXCURSION_BUDGET

    chosen = first_passing(len(cells), passes)
    if chosen is None:
        raise BiasError(f"no decoupling of the grid keeps the excursion within {EXCURSION_BUDGET * 1e3:.0f} mV")
    return (cells[chosen],) + measured[chosen]


# RESULT FILE

def result_text(error, stack, peaking, outcome, target):
    lines = ["# generated by python3 -m pa_core.bias_design from its search grid; rerun it rather than edit",
             f"target_v = {target}", f"worst_error_v = {error:.4f}",
             f"current_ua = [{outcome.current.min() * 1e6:.2f}, {outcome.current.max() * 1e6:.2f}]",
             f"wells = \"{stack.wells}\"", ""]
    for name, resistance in (("resistor", stack.resistance), ("peaking", peaking)):
        geometry = rppd_geometry(resistance)
        lines += [f"[{name}]", f"ohm = {resistance:.0f}", f"w_um = {geometry['w']}", f"l_um = {geometry['l']}",
                  f"b = {geometry['b']}", f"ps_um = {geometry['ps']}", ""]
    for index, ((model, width, length), nets) in enumerate(zip(stack.devices, stack.nets())):
        lines += ["[[device]]", f"name = \"M{index + 1}\"", f"model = \"{model}\"", f"w_um = {width}",
                  f"l_um = {length}", f"fingers = {fingers(width)}",
                  "nets = [" + ", ".join(f'\"{net}\"' for net in nets) + "]", ""]
    return "\n".join(lines).rstrip() + "\n"


def decap_text(decap, excursion, ripple_pp):
    lines = ["", "[decap]"]
    for key, value in decap.section().items():
        lines.append(f"{key} = \"{value}\"" if isinstance(value, str) else f"{key} = {value:g}")
    lines += [f"capacitance_pf = {decap.capacitance:.2f}", f"area_um2 = {decap.area:.0f}",
              f"instances = {decap.instances}",
              f"excursion_v = {excursion:.4f}", f"ripple_pp_v = {ripple_pp:.4f}"]
    return "\n".join(lines) + "\n"


def decap_only(path, runs):
    """Size the decoupling again for the stack already in the result file."""
    text = path.read_text()
    if "\n[decap]" in text:
        text = text[:text.index("\n[decap]")].rstrip() + "\n"
    try:
        decap, excursion, ripple_pp = size_decap(text, runs / "decap")
    except (BiasError, KeyError, ValueError) as error:
        print(f"bias_design: {type(error).__name__}: {error}", file=sys.stderr)
        return 1
    path.write_text(text + decap_text(decap, excursion, ripple_pp))
    print(f"bias_design: {decap.capacitance:.1f} pF of decoupling in {decap.area:.0f} um2, written to {path}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.bias_design")
    parser.add_argument("--out", type=Path, default=RESULT)
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--target", type=float, default=None, help="VCAS target in V, by default the sizing's")
    parser.add_argument("--decap-only", action="store_true",
                        help="keep the stack of the --out file and size only its decoupling")
    args = parser.parse_args(argv)
    if args.decap_only:
        return decap_only(args.out, args.runs)
    target = vcas_target() if args.target is None else args.target
    try:
        results = search(args.runs, target)
    except BiasError as error:
        print(f"bias_design: {error}", file=sys.stderr)
        return 2
    error, stack, peaking, outcome, accepted = results[0]
    if not accepted:
        print("bias_design: no stack of the grid keeps its current and device voltages inside the limits",
              file=sys.stderr)
        return 1
    text = result_text(error, stack, peaking, outcome, target)
    for index, (corner, vddh) in enumerate(itertools.product(CORNERS, VDDH_POINTS)):
        print(f"vcas {corner} {vddh} V = {outcome.vcas[index]:.4f} V, {outcome.current[index] * 1e6:.1f} uA")
    try:
        decap, excursion, ripple_pp = size_decap(text, args.runs / "decap")
    except BiasError as error:
        print(f"bias_design: {error}", file=sys.stderr)
        return 1
    text += decap_text(decap, excursion, ripple_pp)
    args.out.write_text(text)
    print(f"bias_design: {stack.label()} Rp={peaking:.0f}, worst error {error * 1e3:.1f} mV, "
          f"{decap.capacitance:.1f} pF of decoupling, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
