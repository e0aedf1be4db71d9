import argparse
import csv
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import minimize
from scipy.stats import qmc

from pa_core.measure import well
from pa_core.measure.extracted import NetlistError
from pa_core.measure.simulator import SimulationError

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "build" / "well" / "refine.csv"
WINDOW_TABLE = ROOT / "doc" / "reports" / "well_window.csv"
POINT_FILE = ROOT / "src" / "pa_core" / "well_point.toml"
WIRING = "build/extracted/pa_switch.spice"
WIDTH_STEP = 10e-6  # search grid of the switch and cascode widths
RUNS = well.RUNS / "refine"
SEED = 21

# VCAS that pa_bias holds around its target (worst distance over the last 20 cycles of its extracted ripple bench,
# ripple included), and the allowance beyond it on each side
BIAS_LOW = -0.044
BIAS_HIGH = 0.044
BIAS_ALLOWANCE = 0.03
MISMATCH = 0.05

# Design allowance inside each specification row. The junction is held at its budget, the voltages 0.02 V
# inside their limits because one linear junction capacitor reads them up to 0.02 V low at ss_hot.
ROWS = {
    "junction_v": ("junction_forward_voltage", 0.05),
    "lv_peak_v": ("lv_peak_voltage", 0.02),
    "hv_bulk_v": ("hv_bulk_peak_voltage", 0.02),
    "hv_terminal_v": ("hv_terminal_peak_voltage", 0.02),
    "iso_forward_v": ("isolation_forward_voltage", 0.0),
    "pout_dbm": ("output_power", 0.0),
    "drain_eff_pct": ("drain_efficiency", 0.0),
}
# slack of each figure is divided by this before the search compares them
SCALE = {"junction_v": 0.05, "lv_peak_v": 0.05, "hv_bulk_v": 0.05, "hv_terminal_v": 0.1, "iso_forward_v": 0.05,
         "pout_dbm": 0.5, "drain_eff_pct": 2.0, "rppd_ma": 0.5}

# Extracted pa_driver into extracted pa_switch, VDDD power of both chains for the 800 um switch
# (pa_driver design note, Results). Scaled with the switch width, so it is an estimate.
DRIVER_MW = {"tt": 12.53, "ss_hot": 9.33, "ff_cold": 15.68}


class RefineError(RuntimeError):
    pass


class BudgetSpent(Exception):
    pass


# LIMITS
def limits(path=well.LIMITS):
    with open(path, "rb") as handle:
        specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
    bounds = {}
    for figure, (name, allowance) in ROWS.items():
        if name not in specs:
            raise RefineError("no spec row %s in %s" % (name, path))
        spec = specs[name]
        if "max" in spec:
            bounds[figure] = ("max", spec["max"] - allowance)
        elif "min" in spec:
            bounds[figure] = ("min", spec["min"] + allowance)
        else:
            raise RefineError("spec row %s has no max or min" % name)
    return bounds


def slack(figures, bounds):
    """Distance of each figure inside its design bound; negative where it fails."""
    result = {}
    for figure, (kind, bound) in bounds.items():
        if figure not in figures:
            raise RefineError("figure %s missing" % figure)
        value = float(figures[figure])
        if not np.isfinite(value):
            raise RefineError("figure %s is not finite" % figure)
        result[figure] = bound - value if kind == "max" else value - bound
    longer = "lower_rms_ma" if figures.get("lower_rms_ma", 0) >= figures.get("upper_rms_ma", 0) else "upper_rms_ma"
    if longer not in figures:
        raise RefineError("no divider current")
    result["rppd_ma"] = figures["rppd_limit_ma"] - figures[longer]
    return result


def failures(figures, bounds):
    if "error" in figures:
        return ["run"]
    return sorted(key for key, value in slack(figures, bounds).items() if value < 0)


# CASES OF ONE POINT
def vcas_cases(target):
    low = target + BIAS_LOW - BIAS_ALLOWANCE
    high = target + BIAS_HIGH + BIAS_ALLOWANCE
    return {"low": round(low, 4), "target": round(target, 4), "high": round(high, 4)}


def cases(point):
    """Every run that judges one point: corners, VCAS edges and both wells raised, and the matched efficiency run."""
    found = [("ss_hot", "target", 0.0)]
    for corner in well.CORNERS:
        for label in ("low", "target", "high"):
            for shift in (MISMATCH, -MISMATCH):
                found.append((corner, label, shift))
    return found


@dataclass
class Candidate:
    number: int
    stage: str
    point: well.Point
    rows: list
    summary: dict


def run_case(point, corner, label, shift, folder, wiring, wiring_path):
    case = replace(point, vcas=vcas_cases(point.vcas)[label], mismatch=shift)
    row = {"corner": corner, "vcas_case": label, "vcas": case.vcas, "mismatch": shift}
    try:
        figures = well.simulate(case, corner, folder, wiring)
    except (well.WellError, SimulationError) as error:
        figures = {"error": str(error)}
    figures["rppd_limit_ma"] = 1e3 * well.rppd_current_limit(point.resistor_width)
    if "pdc_mw" in figures:
        driver = DRIVER_MW[corner] * point.switch_width / well.DRAWN_SWITCH
        figures["total_eff_est_pct"] = figures["drain_eff_pct"] * figures["pdc_mw"] / (figures["pdc_mw"] + driver)
    row.update(figures)
    row["command"] = well.command(case, corner, wiring_path)
    return row


def summarize(rows, bounds):
    """Least slack of each figure over every run, the efficiency of the matched ss_hot run, and a feasibility flag."""
    if any("error" in row for row in rows):
        return {"feasible": False, "error": next(row["error"] for row in rows if "error" in row),
                "objective": -np.inf, "worst": -np.inf}
    least = {}
    for row in rows:
        for key, value in slack(row, bounds).items():
            least[key] = min(least.get(key, np.inf), value)
    matched = [row for row in rows if row["corner"] == "ss_hot" and row["vcas_case"] == "target" and not row["mismatch"]]
    if len(matched) != 1:
        raise RefineError("no matched ss_hot run")
    scaled = {key: value / SCALE[key] for key, value in least.items()}
    return {"feasible": all(value >= 0 for value in least.values()), "objective": matched[0]["drain_eff_pct"],
            "total_eff_est_pct": matched[0]["total_eff_est_pct"], "worst": min(scaled.values()),
            "least": least, "scaled": scaled}


def best(candidates):
    """Feasible candidate of highest ss_hot drain efficiency, else the one nearest to feasible."""
    if not candidates:
        raise RefineError("no candidate")
    feasible = [candidate for candidate in candidates if candidate.summary["feasible"]]
    if feasible:
        return max(feasible, key=lambda candidate: (candidate.summary["objective"], -candidate.number))
    return max(candidates, key=lambda candidate: (candidate.summary["worst"], -candidate.number))


# MARGINS TABLE
WORST = {"junction_v": max, "lv_peak_v": max, "hv_bulk_v": max, "hv_terminal_v": max, "pout_dbm": min,
         "drain_eff_pct": min, "total_eff_est_pct": min}


def margin_table(rows):
    """Per corner and VCAS case, the worse of the two mismatch directions of each figure."""
    table = []
    for corner in well.CORNERS:
        for label in ("low", "target", "high"):
            chosen = [row for row in rows if row["corner"] == corner and row["vcas_case"] == label and row["mismatch"]]
            if len(chosen) != 2 or any("error" in row for row in chosen):
                raise RefineError("%s %s lacks a run of each mismatch direction" % (corner, label))
            line = {"corner": corner, "vcas_case": label, "vcas": chosen[0]["vcas"]}
            line.update({key: pick(row[key] for row in chosen) for key, pick in WORST.items()})
            table.append(line)
    return table


def markdown(table):
    lines = ["| corner | VCAS (V) | junction (V) | LV (V) | HV bulk (V) | HV terminal (V) | Pout (dBm) "
             "| drain eff. (%) | total eff., estimate (%) |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for line in table:
        lines.append("| %s | %.3f (%s) | %.3f | %.3f | %.3f | %.3f | %.2f | %.1f | %.1f |" % (
            line["corner"], line["vcas"], line["vcas_case"], line["junction_v"], line["lv_peak_v"], line["hv_bulk_v"],
            line["hv_terminal_v"], line["pout_dbm"], line["drain_eff_pct"], line["total_eff_est_pct"]))
    return "\n".join(lines)


def divider_currents(rows):
    """Largest RMS and peak current of either rppd over every run, with the run that gave it."""
    found = {}
    for key in ("upper_rms_ma", "lower_rms_ma", "upper_peak_ma", "lower_peak_ma"):
        present = [row for row in rows if key in row]
        if present:
            row = max(present, key=lambda row: row[key])
            found[key] = (row[key], row["corner"], row["vcas"], row["mismatch"])
    return found


# SEARCH SPACE
@dataclass(frozen=True)
class Axis:
    name: str
    low: float
    high: float


AXES = (
    Axis("coupling", 0.8e-12, 1.6e-12),
    Axis("upper_length", 6e-6, 20e-6),
    Axis("lower_length", 8e-6, 26e-6),
    Axis("tank_inductance", 9e-9, 16e-9),
    Axis("tank_capacitance", 0.0, 0.3e-12),
    Axis("vcas", 1.65, 1.90),
    Axis("switch_width", 640e-6, 960e-6),
    Axis("cascode_width", 400e-6, 600e-6),
)


def to_unit(point):
    return np.array([(getattr(point, axis.name) - axis.low) / (axis.high - axis.low) for axis in AXES])


def from_unit(vector, base):
    values = {}
    for axis, unit in zip(AXES, np.clip(vector, 0.0, 1.0)):
        value = axis.low + unit * (axis.high - axis.low)
        if axis.name in ("switch_width", "cascode_width"):
            value = round(value / WIDTH_STEP) * WIDTH_STEP
        elif axis.name in ("upper_length", "lower_length"):
            value = round(value * 1e8) / 1e8
        elif axis.name == "tank_capacitance":
            value = 0.0 if value < 0.01e-12 else round(value * 1e15) / 1e15
        elif axis.name == "vcas":
            value = round(value, 3)
        else:
            value = float("%.4g" % value)
        values[axis.name] = value
    return replace(base, **values)


# TABLE
POINT_COLUMNS = ["switch_width", "cascode_width", "coupling", "upper_length", "lower_length", "tank_inductance",
                 "tank_capacitance", "clamp_units"]
FIGURE_COLUMNS = ["pout_dbm", "drain_eff_pct", "total_eff_est_pct", "pdc_mw", "junction_v", "junction_at",
                  "junction_cycle", "lv_peak_v", "hv_bulk_v", "hv_terminal_v", "iso_forward_v", "drain_peak_v",
                  "upper_rms_ma", "upper_peak_ma", "lower_rms_ma", "lower_peak_ma", "substrate_mean_ua", "error"]
COLUMNS = (["candidate", "stage", "verdict", "vcas_target"] + POINT_COLUMNS
           + ["corner", "vcas_case", "vcas", "mismatch"] + FIGURE_COLUMNS + ["command"])


def table_rows(candidate):
    for row in candidate.rows:
        line = {"candidate": candidate.number, "stage": candidate.stage,
                "verdict": "pass" if candidate.summary["feasible"] else "fail", "vcas_target": candidate.point.vcas}
        line.update({key: getattr(candidate.point, key) for key in POINT_COLUMNS})
        line.update({key: row.get(key, "") for key in ["corner", "vcas_case", "vcas", "mismatch"] + FIGURE_COLUMNS})
        line["command"] = row["command"]
        yield line


def write_table(path, candidates, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# made by %s\n" % command)
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for candidate in candidates:
            for line in table_rows(candidate):
                writer.writerow({key: "%.6g" % value if isinstance(value, float) else value
                                 for key, value in line.items()})


# RUNNER
class Runner:
    def __init__(self, wiring_path, jobs=2, label="refine"):
        self.wiring_path = wiring_path
        self.wiring = well.read_wiring(ROOT / wiring_path) if wiring_path else None
        self.bounds = limits()
        self.jobs = jobs
        self.label = label
        self.candidates = []

    def judge(self, point, stage):
        number = len(self.candidates)
        specs = cases(point)
        folder = RUNS / self.label

        def one(spec):
            corner, label, shift = spec
            name = "c%03d_%s_%s_%+.2f" % (number, corner, label, shift)
            return run_case(point, corner, label, shift, folder / name, self.wiring, self.wiring_path)

        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            rows = list(pool.map(one, specs))
        candidate = Candidate(number, stage, point, rows, summarize(rows, self.bounds))
        self.candidates.append(candidate)
        summary = candidate.summary
        shown = " ".join("%s %+.3f" % (key.replace("_v", "").replace("_pct", "").replace("_dbm", ""), value)
                         for key, value in sorted(summary.get("least", {}).items()))
        print("c%03d %-6s %s eff %.2f %% | %s | %s" % (
            number, stage, "pass" if summary["feasible"] else "fail", summary["objective"], shown,
            describe(point)), flush=True)
        return candidate


def describe(point):
    return ("sw %.0f casc %.0f um, cc %.3f pF, rppd %.2f/%.2f um (%.0f/%.0f ohm), tank %.2f nH %.3f pF, VCAS %.3f V%s"
            % (point.switch_width * 1e6, point.cascode_width * 1e6, point.coupling * 1e12, point.upper_length * 1e6,
               point.lower_length * 1e6, well.rppd_resistance(point.upper_length, point.resistor_width),
               well.rppd_resistance(point.lower_length, point.resistor_width) if point.lower_length else 0,
               point.tank_inductance * 1e9, point.tank_capacitance * 1e12, point.vcas,
               ", clamp %d units" % point.clamp_units if point.clamp_units else ""))


def search(runner, start, samples, budget, radius=0.15):
    """Seeded samples around the start, then COBYLA from the best of them, until the run count is spent."""
    runner.judge(start, "start")
    centre = to_unit(start)
    sampler = qmc.LatinHypercube(d=len(AXES), seed=SEED)
    for unit in sampler.random(samples):
        runner.judge(from_unit(centre + radius * (2 * unit - 1), start), "sample")
    origin = best(runner.candidates)
    cache = {}

    def evaluate(vector):
        point = from_unit(vector, start)
        if point not in cache:
            if len(runner.candidates) >= budget:
                raise BudgetSpent
            cache[point] = runner.judge(point, "cobyla").summary
        return cache[point]

    def objective(vector):
        summary = evaluate(vector)
        return -summary["objective"] / SCALE["drain_eff_pct"] if np.isfinite(summary["objective"]) else 1e3

    def margin(vector):
        summary = evaluate(vector)
        return summary["worst"] if np.isfinite(summary["worst"]) else -1e3

    try:
        minimize(objective, to_unit(origin.point), method="COBYLA", constraints=[{"type": "ineq", "fun": margin}],
                 bounds=[(0.0, 1.0)] * len(AXES), options={"rhobeg": 0.08, "maxiter": budget, "tol": 0.01})
    except BudgetSpent:
        pass
    return best(runner.candidates)


# VCAS WINDOW
def window(runner, point, low, high, step):
    """Every row at every corner with both wells raised in turn, VCAS swept; returns the rows and the window."""
    values = np.round(np.arange(low, high + step / 2, step), 4)
    specs = [(corner, vcas, shift) for vcas in values for corner in well.CORNERS for shift in (MISMATCH, -MISMATCH)]
    folder = RUNS / (runner.label + "_window")

    def one(spec):
        corner, vcas, shift = spec
        row = run_case(replace(point, vcas=float(vcas)), corner, "target", shift,
                       folder / ("%s_%.3f_%+.2f" % (corner, vcas, shift)), runner.wiring, runner.wiring_path)
        row["vcas_case"] = "sweep"
        return row

    with ThreadPoolExecutor(max_workers=runner.jobs) as pool:
        rows = list(pool.map(one, specs))
    holds = {}
    for vcas in values:
        chosen = [row for row in rows if row["vcas"] == float(vcas)]
        holds[float(vcas)] = not any(failures(row, runner.bounds) for row in chosen)
    return rows, holds, window_edges(holds)


def window_edges(holds):
    """Widest run of consecutive VCAS values where everything holds."""
    best_range, current = None, []
    for vcas in sorted(holds):
        current = current + [vcas] if holds[vcas] else []
        if current and (best_range is None or current[-1] - current[0] > best_range[1] - best_range[0]):
            best_range = (current[0], current[-1])
    return best_range


def write_window(path, rows, command):
    columns = ["corner", "vcas", "mismatch"] + FIGURE_COLUMNS + ["command"]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        handle.write("# made by %s\n" % command)
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: "%.6g" % value if isinstance(value, float) else value for key, value in row.items()})


# POINT FILE
def write_point(path, candidate, edges, command):
    point = candidate.point
    summary = candidate.summary
    lines = ["# made by %s" % command,
             "[point]",
             "switch_width_um = %g" % (point.switch_width * 1e6),
             "cascode_width_um = %g" % (point.cascode_width * 1e6),
             "coupling_pf = %g" % (point.coupling * 1e12),
             "upper_rppd_um = [%g, %g]  # width, length; well to cascode source" % (point.resistor_width * 1e6,
                                                                                   point.upper_length * 1e6),
             "lower_rppd_um = [%g, %g]  # width, length; well to VSS" % (point.resistor_width * 1e6,
                                                                        point.lower_length * 1e6),
             "upper_rppd_ohm_typ = %.0f" % well.rppd_resistance(point.upper_length, point.resistor_width),
             "lower_rppd_ohm_typ = %.0f" % (well.rppd_resistance(point.lower_length, point.resistor_width)
                                             if point.lower_length else 0),
             "clamp_units = %d" % point.clamp_units,
             "tank_nh = %g" % (point.tank_inductance * 1e9),
             "tank_pf = %g" % (point.tank_capacitance * 1e12),
             "vcas_target_v = %g" % point.vcas,
             "vcas_window_v = [%g, %g]" % edges if edges else "vcas_window_v = []",
             "",
             "[figures]",
             "feasible = %s" % ("true" if summary["feasible"] else "false"),
             "ss_hot_drain_eff_pct = %.2f" % summary["objective"],
             "ss_hot_total_eff_est_pct = %.2f" % summary["total_eff_est_pct"]]
    lines += ["least_slack_%s = %.4f" % (key, value) for key, value in sorted(summary["least"].items())]
    path.write_text("\n".join(lines) + "\n")


def read_point(path=POINT_FILE):
    with open(path, "rb") as handle:
        table = tomllib.load(handle)["point"]
    return well.Point(switch_width=table["switch_width_um"] * 1e-6, cascode_width=table["cascode_width_um"] * 1e-6,
                      coupling=table["coupling_pf"] * 1e-12, upper_length=table["upper_rppd_um"][1] * 1e-6,
                      lower_length=table["lower_rppd_um"][1] * 1e-6, resistor_width=table["upper_rppd_um"][0] * 1e-6,
                      tank_inductance=table["tank_nh"] * 1e-9, tank_capacitance=table["tank_pf"] * 1e-12,
                      vcas=table["vcas_target_v"], clamp_units=table["clamp_units"])


# COMMAND LINE
def start_point(args):
    values = {}
    for key, (flag, _, scale) in well.OPTIONS.items():
        value = getattr(args, key, None)
        if value is not None:
            values[key] = int(value) if key in well.INTEGERS else value * scale
    return well.Point(**values)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m pa_core.refine")
    parser.add_argument("action", choices=("search", "judge"))
    for key, (flag, unit, _) in well.OPTIONS.items():
        if key not in ("mismatch",):
            parser.add_argument(flag, dest=key, type=int if key in well.INTEGERS else float, help=unit)
    parser.add_argument("--samples", type=int, default=8)
    parser.add_argument("--budget", type=int, default=40, help="candidates in all, each about 19 runs")
    parser.add_argument("--from-point", type=Path, help="start from a point file")
    parser.add_argument("--window", nargs=3, type=float, metavar=("LOW", "HIGH", "STEP"),
                        help="sweep VCAS over the chosen point at every corner, both wells raised in turn")
    parser.add_argument("--table", type=Path, default=TABLE)
    parser.add_argument("--window-table", type=Path, default=WINDOW_TABLE)
    parser.add_argument("--point-out", type=Path)
    parser.add_argument("--label", default="refine")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)
    command = "python3 -m pa_core.refine " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        runner = Runner(WIRING, args.jobs, args.label)
        point = read_point(args.from_point) if args.from_point else start_point(args)
        if args.action == "search":
            chosen = search(runner, point, args.samples, args.budget)
        else:
            chosen = runner.judge(point, "judge")
        write_table(args.table, runner.candidates, command)
        print("chosen c%03d: %s" % (chosen.number, describe(chosen.point)))
        if "least" in chosen.summary:
            print(markdown(margin_table(chosen.rows)))
            for key, (value, corner, vcas, shift) in divider_currents(chosen.rows).items():
                print("%s = %.3f (%s, VCAS %.3f V, mismatch %+.2f)" % (key, value, corner, vcas, shift))
        edges = None
        if args.window:
            rows, holds, edges = window(runner, chosen.point, *args.window)
            write_window(args.window_table, rows, command)
            for vcas, holds_there in holds.items():
                failed = sorted({key for row in rows if row["vcas"] == vcas for key in failures(row, runner.bounds)})
                print("VCAS %.3f V: %s" % (vcas, "holds" if holds_there else "fails " + " ".join(failed)))
            print("window: %s" % ("%.3f to %.3f V" % edges if edges else "none"))
        if args.point_out:
            write_point(args.point_out, chosen, edges, command)
        return 0 if chosen.summary["feasible"] and (edges or not args.window) else 1
    except (RefineError, well.WellError, NetlistError, OSError) as error:
        print("refine: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
