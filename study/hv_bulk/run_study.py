#!/usr/bin/env python3
import argparse
import csv
import itertools
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1] / "src"))

from pa_core.measure.simulator import read_raw  # noqa: E402

RUNS = HERE.parents[1] / "build" / "study" / "hv_bulk" / "runs"
SPICEINIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

F0 = 1.84e9
PERIOD = 1 / F0
STEPS_PER_PERIOD = 256
CYCLES = 60
CYCLES_KEPT = 20
RLOAD = 200.0
LIMIT_LV = 1.6
LIMIT_HV_BULK = 1.6
LIMIT_HV_TERMINAL = 3.0
LIMIT_ISOLATION = 0.1
LIMIT_JUNCTION = 0.5

CORNERS = ["tt", "ss_hot", "ff_cold"]

ATTEMPTS = {
    "a1": "a1_bulk_vss.cir",
    "a2": "a2_split_wells.cir",
    "a3": "a3_stacked2.cir",
    "a3x": "a3_stacked3.cir",
    "a4": "a4_well_coupled.cir",
    "a4s": "a4_schottky_clamp.cir",
    "a4d": "a4_well_divider.cir",
    "a4db": "a4_divider_bias.cir",
    "a4dm": "a4_divider_mim.cir",
}

# VARIANTS OF ATTEMPT 4, RUN AT EVERY CORNER INTO results.csv
# name: (deck, parameter overrides)
VARIANTS = {
    # the clamp of the plan's review, with the tank retuned and less coupling
    "a4s_tank16": ("a4_schottky_clamp.cir", {"ltank": "16n", "ctank": "0.01p", "cc": "0.7p"}),
    # the clamp twice as large
    "a4s_clamp60": ("a4_schottky_clamp.cir", {"nx": 60}),
    # no clamp: the tank retuned and less coupling
    "a4_tank14": ("a4_well_coupled.cir", {"ltank": "14n", "ctank": "0.01p", "cc": "0.5p"}),
    # no clamp: each switch turns on 10 ps later than the other turns off
    "a4_late_on": ("a4_well_coupled.cir", {"ton": "10p"}),
    # no clamp: divider of 2.0 and 4.0 kohm
    "a4d_divider_4k": ("a4_well_divider.cir", {"wrw": "1u", "lrw": "7.5u", "lrg": "15u", "cc": "0.9p"}),
    # the well MIM deck (best point of its search) with no well junction capacitance at all, as Magic extracts it
    "a4dm_no_box": ("a4_divider_mim.cir", {"wbox": "2.2u", "lbox": "2.2u"}),
}


# TUNING SWEEPS
def tuning_runs():
    runs = []

    def add(key, label, corner="ss_hot", **overrides):
        runs.append(("tune_%s_%s" % (key, label), ATTEMPTS[key], corner, overrides))

    for ltank, ctank in (("18n", "0.2p"), ("18n", "0.14p"), ("24n", "0.05p")):
        add("a1", "l%s_c%s" % (ltank, ctank), ltank=ltank, ctank=ctank)

    for width, fingers in (("500u", 50), ("300u", 30)):
        for ltank in ("6n", "8n", "10n", "12n"):
            add("a2", "w%s_l%s" % (width, ltank), ltank=ltank, ctank="0.01p", whv1=width, whv2=width, nghv=fingers)
    for ltank in ("6n", "8n"):
        add("a2", "w1000u_l%s" % ltank, ltank=ltank, ctank="0.01p", whv1="1000u", whv2="1000u", nghv=100)
    for ltank in ("8n", "10n"):
        add("a2", "vcas1.9_l%s" % ltank, ltank=ltank, ctank="0.01p", vcas=1.9)
    add("a2", "vg2.9", vg2=2.9)

    for ltank in ("8n", "10n", "12n"):
        for cc2, cg2 in (("0.1p", "0.01p"), ("0.3p", "0.5p")):
            add("a3", "l%s_cc%s_cg%s" % (ltank, cc2, cg2), ltank=ltank, ctank="0.01p", cc2=cc2, cg2=cg2)
    for ltank in ("10n", "12n"):
        add("a3", "w300u_l%s" % ltank, ltank=ltank, ctank="0.01p", whv1="300u", whv2="300u", nghv=30)

    for ltank in ("6n", "8n"):
        for vb2, vb3 in ((2.6, 3.0), (2.4, 2.9)):
            add("a3x", "l%s_vb%s_%s" % (ltank, vb2, vb3), ltank=ltank, vb2=vb2, vb3=vb3)

    # Isolation-well capacitance taken out, to show how much of the loss it carries.
    for key in ("a2", "a3", "a3x"):
        add(key, "no_well_cap", wbox="2.2u", lbox="2.2u")

    # Attempt 4 without a clamp: the tank tuned so that the drain comes down before the switch turns on.
    for corner in CORNERS:
        for ltank in ("12n", "14n", "16n"):
            for ctank in ("0.01p", "0.05p"):
                add("a4", "l%s_c%s_%s" % (ltank, ctank, corner), corner, ltank=ltank, ctank=ctank)
        for cc in ("0.35p", "0.5p", "0.9p", "1.2p"):
            add("a4", "l14n_cc%s_%s" % (cc, corner), corner, ltank="14n", ctank="0.01p", cc=cc)
        for ton in ("10p", "20p"):
            add("a4", "ton%s_%s" % (ton, corner), corner, ton=ton)

    # Attempt 4 with the Schottky clamp: tank, coupling and clamp size.
    for corner in CORNERS:
        for nx in (30, 45, 60, 100):
            add("a4s", "nx%d_%s" % (nx, corner), corner, nx=nx)
        for ltank in ("14n", "15n", "16n"):
            for cc in ("0.7p", "0.9p"):
                for nx in (30, 45):
                    add("a4s", "l%s_cc%s_nx%d_%s" % (ltank, cc, nx, corner), corner, ltank=ltank, ctank="0.01p", cc=cc, nx=nx)

    # Attempt 4 with a divider: tank, coupling and the two resistors (1 um wide here).
    for corner in CORNERS:
        for ltank in ("13n", "14n"):
            for cc in ("0.8p", "0.9p", "1.0p"):
                for lrw, lrg in (("7.5u", "7.5u"), ("7.5u", "15u"), ("7.5u", "25u"), ("3.75u", "7.5u"), ("1.9u", "3.75u")):
                    add("a4d", "l%s_cc%s_r%s_%s_%s" % (ltank, cc, lrw, lrg, corner), corner, ltank=ltank, ctank="0.01p",
                        cc=cc, wrw="1u", lrw=lrw, lrg=lrg)

    # Well junction capacitance: the box estimate taken out (as Magic extracts it), halved, scaled and doubled.
    for corner in CORNERS:
        for box in ("2.2u", "8u", "13u", "19u", "32u"):
            add("a4d", "box%s_%s" % (box, corner), corner, wbox=box)
        for box in ("2.2u", "8u", "32u"):
            add("a4s", "tank16_box%s_%s" % (box, corner), corner, ltank="16n", ctank="0.01p", cc="0.7p", wbox=box)

    # A MIM from the well to VSS beside the coupling MIM, searched for a setting that holds with the box
    # estimate taken out and at up to twice its size.
    for corner in CORNERS:
        for ltank, cc, cw, lrw, lrg in itertools.chain(
                itertools.product(("10n", "12n"), ("1.5p", "2p"), ("0.5p", "1p"), ("4.06u", "6u"), ("3u", "5u", "7.75u")),
                itertools.product(("14n",), ("1.5p", "2p"), ("0.5p", "0.8p"), ("4.06u",), ("3u", "5u", "7.75u"))):
            for box in ("2.2u", "13u", "16u", "19u", "32u"):
                add("a4dm", "l%s_cc%s_cw%s_r%s_%s_box%s_%s" % (ltank, cc, cw, lrw, lrg, box, corner), corner,
                    ltank=ltank, cc=cc, cw=cw, lrw=lrw, lrg=lrg, wbox=box)

    # The same, finer around the best point, for no box at all and 0.8 and 1.2 times the estimate.
    boxes = {"none": {"wbox": "2.2u", "lbox": "2.2u"}, "13u": {"wbox": "13u"}, "19u": {"wbox": "19u"}}
    for corner in CORNERS:
        for ltank, cc, cw, lrw, lrg in itertools.product(("11n", "12n", "13n"), ("1.8p", "2p", "2.3p"),
                                                         ("0.3p", "0.5p", "0.7p"), ("6u", "8u"), ("2u", "3u")):
            for box, sizes in boxes.items():
                add("a4dm", "fine_l%s_cc%s_cw%s_r%s_%s_box%s_%s" % (ltank, cc, cw, lrw, lrg, box, corner), corner,
                    ltank=ltank, cc=cc, cw=cw, lrw=lrw, lrg=lrg, **sizes)

    # The divider as written: VCAS window at every corner.
    for corner in CORNERS:
        for vcas in (1.4, 1.45, 1.5, 1.55, 1.6, 1.65, 1.7, 1.75, 1.8, 1.85, 1.9, 1.95, 2.0, 2.05):
            add("a4d", "vcas%.2f_%s" % (vcas, corner), corner, vcas=vcas)
    return runs


# DECK HANDLING
def devices(deck_text):
    found = []
    for line in deck_text.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[0][0] in "xX" and fields[5] in ("sg13_lv_nmos", "sg13_hv_nmos"):
            name, drain, gate, source, bulk, model = fields[:6]
            found.append((name.lower(), model, drain.lower(), gate.lower(), source.lower(), bulk.lower()))
    return found


def apply_overrides(deck_text, overrides):
    for key, value in overrides.items():
        pattern = re.compile(r"^(\.param\b.*?\b%s=)(\S+)" % re.escape(key), re.MULTILINE)
        deck_text, count = pattern.subn(lambda match: match.group(1) + str(value), deck_text)
        if count != 1:
            raise ValueError("parameter %s found %d times" % (key, count))
    return deck_text


# NGSPICE RUN
def ngspice_env():
    return dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")


def run_one(name, deck, corner, overrides):
    folder = RUNS / name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    text = apply_overrides((HERE / deck).read_text(), overrides)
    (folder / "deck.cir").write_text(text)
    shutil.copy(HERE / "corners" / (corner + ".inc"), folder / "corner.inc")
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    if "pa_bias.spice" in text:
        netlist = HERE.parents[1] / "build" / "spice" / "pa_bias.spice"
        if not netlist.is_file():
            raise FileNotFoundError("no %s: run make views first" % netlist)
        shutil.copy(netlist, folder / "pa_bias.spice")
    start = time.time()
    result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, env=ngspice_env(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    elapsed = time.time() - start

    # Keep the log small. PSP prints one SOA line per device and time point, and the lines
    # printed before the transient come from operating-point iterations, so they are dropped.
    soa = {}
    kept = []
    transient = False
    for line in result.stdout.splitlines():
        transient = transient or "Initial Transient Solution" in line
        match = re.search(r"OSDI\(debug\) n\.(\S+?)\.n\S+: PSP103VA: (\w+)=(\S+) has exceeded", line)
        if match:
            if transient:
                key = (match.group(1), match.group(2).lower())
                soa[key] = max(soa.get(key, 0.0), abs(float(match.group(3))))
            line = line[:line.index("OSDI(debug)")]
            if not line.strip():
                continue
        kept.append(line)
    summary = ["SOA model check in transient: %s %s max %.3f" % (dev, quantity, value)
               for (dev, quantity), value in sorted(soa.items())]
    (folder / "ng.log").write_text("\n".join(kept + summary) + "\n")
    if result.returncode != 0 or not (folder / "run.raw").exists():
        raise RuntimeError("ngspice failed in %s" % folder)
    return folder, text, elapsed, soa


# POST-PROCESSING
def kept_mean(values, time_axis):
    """Time average over the kept cycles at the end of the run."""
    window = time_axis >= (CYCLES - CYCLES_KEPT) * PERIOD - 1e-15
    integrate = getattr(np, "trapezoid", None) or np.trapz
    return integrate(values[window], time_axis[window]) / (time_axis[window][-1] - time_axis[window][0])


def evaluate(folder, deck_text):
    wave = read_raw(folder / "run.raw", axis="time")
    time_axis = wave["time"]

    def node(name):
        return np.zeros_like(time_axis) if name in ("0", "vss") else wave["v(%s)" % name]

    start = (CYCLES - CYCLES_KEPT) * PERIOD
    samples = CYCLES_KEPT * STEPS_PER_PERIOD
    grid = start + np.arange(samples) * PERIOD / STEPS_PER_PERIOD
    differential = np.interp(grid, time_axis, node("outp") - node("outn"))
    spectrum = np.fft.rfft(differential) / samples
    amplitude = 2 * abs(spectrum[CYCLES_KEPT])
    p_out = amplitude ** 2 / (2 * RLOAD)

    p_dc = kept_mean(-node("vpa") * wave["i(vpa)"], time_axis)

    steady = time_axis >= start
    figures = {key: [0.0, "", 0.0, 0.0] for key in ("lv_peak", "hv_bulk", "hv_terminal", "iso_forward", "junction")}

    def keep(key, waveform, label):
        index = int(np.argmax(waveform))
        entry = figures[key]
        if waveform[index] > entry[0]:
            entry[:3] = [float(waveform[index]), label, time_axis[index] / PERIOD]
        entry[3] = max(entry[3], float(np.max(waveform[steady])))

    each_hv = []
    well_margin = []
    for name, model, drain, gate, source, bulk in devices(deck_text):
        d, g, s, b = node(drain), node(gate), node(source), node(bulk)
        pairs = {"vgs": g - s, "vgd": g - d, "vgb": g - b, "vds": d - s, "vdb": d - b, "vsb": s - b}
        if model == "sg13_hv_nmos":
            each_hv.append("%s:%.2f" % (name, max(np.max(abs(pairs["vdb"])), np.max(abs(pairs["vsb"])))))
        if model == "sg13_lv_nmos":
            groups = {"lv_peak": pairs}
        else:
            groups = {"hv_bulk": {key: pairs[key] for key in ("vdb", "vsb")},
                      "hv_terminal": {key: pairs[key] for key in ("vgs", "vgd", "vgb", "vds")}}
        for figure, members in groups.items():
            for key, value in members.items():
                keep(figure, abs(value), "%s %s" % (name, key))
        if model == "sg13_hv_nmos" and bulk not in ("0", "vss"):
            keep("iso_forward", np.clip(b - node("vddh"), 0, None), "%s well" % name)
            well_margin.append(float(np.min(node("vddh") - b)))
        # n+ source and drain over the p-well: forward when the well is above them
        keep("junction", np.clip(b - d, 0, None), "%s bd" % name)
        keep("junction", np.clip(b - s, 0, None), "%s bs" % name)

    drain_peak = float(max(np.max(node("outp")[steady]), np.max(node("outn")[steady])))

    # drain voltage at the start of each turn-on edge, mean over the kept cycles, higher side
    match = re.search(r"^\.param\b.*?\bton=(\S+)", deck_text, re.MULTILINE)
    delay = float(match.group(1).replace("p", "e-12")) if match else 0.0
    cycles = np.arange(CYCLES - CYCLES_KEPT, CYCLES)
    drain_at_on = max(float(np.mean(np.interp(cycles * PERIOD + delay, time_axis, node("outp")))),
                      float(np.mean(np.interp((cycles + 0.5) * PERIOD + delay, time_axis, node("outn")))))
    result = {
        "pout_dbm": 10 * np.log10(p_out / 1e-3),
        "drain_eff_pct": 100 * p_out / p_dc,
        "pdc_mw": 1e3 * p_dc,
        "drain_peak_v": drain_peak,
        "drain_at_on_v": drain_at_on,
        "hv_bulk_each": " ".join(each_hv),
        "well_below_ring_v": min(well_margin) if well_margin else float("nan"),
    }
    # VCAS over the whole transient and over the last 20 cycles, where a deck makes it with the bias cell
    if "v(vcas)" in wave:
        vcas = wave["v(vcas)"]
        result["vcas_range_v"] = "%.3f..%.3f" % (np.min(vcas), np.max(vcas))
        result["vcas_steady_v"] = "%.3f..%.3f" % (np.min(vcas[steady]), np.max(vcas[steady]))
    # Substrate current of the Schottky clamps (collector of the kit model's parasitic pnp), both sides together.
    substrate = [wave[key] for key in ("i(vsubp)", "i(vsubn)") if key in wave]
    if substrate:
        total = sum(substrate)
        result["sub_mean_ua"] = 1e6 * kept_mean(total, time_axis)
        result["sub_peak_ma"] = 1e3 * float(np.max(abs(total)))
    for key, (value, label, cycle, steady_value) in figures.items():
        result[key + "_v"] = value
        result[key + "_at"] = label
        result[key + "_cycle"] = cycle
        result[key + "_steady_v"] = steady_value
    return result


def verdict(row):
    failed = []
    if row["hv_bulk_v"] > LIMIT_HV_BULK:
        failed.append("hv_bulk")
    if row["pout_dbm"] < 11:
        failed.append("pout")
    if row["drain_eff_pct"] < 45:
        failed.append("eff")
    if row["lv_peak_v"] > LIMIT_LV:
        failed.append("lv")
    if row["hv_terminal_v"] > LIMIT_HV_TERMINAL:
        failed.append("hv_terminal")
    if row["iso_forward_v"] > LIMIT_ISOLATION:
        failed.append("isolation")
    if row["junction_v"] > LIMIT_JUNCTION:
        failed.append("junction")
    return "pass" if not failed else "fail:" + "+".join(failed)


def job(spec):
    name, deck, corner, overrides = spec
    folder, text, elapsed, soa = run_one(name, deck, corner, overrides)
    row = {"run": name, "deck": deck, "corner": corner,
           "overrides": " ".join("%s=%s" % item for item in overrides.items())}
    row.update(evaluate(folder, text))
    row["verdict"] = verdict(row)
    row["sim_s"] = elapsed
    (folder / "run.raw").unlink()
    print("%-30s %s %6.2f dBm %5.1f %% pk %.2f | hv_bulk %.2f %s | hv_term %.2f | lv %.2f | iso %.2f | jn %.2f %s @%.1f | sub %s uA | %s %.1f s" % (
        name, corner, row["pout_dbm"], row["drain_eff_pct"], row["drain_peak_v"], row["hv_bulk_v"],
        row["hv_bulk_at"], row["hv_terminal_v"], row["lv_peak_v"], row["iso_forward_v"],
        row["junction_v"], row["junction_at"], row["junction_cycle"],
        "%.1f" % row["sub_mean_ua"] if "sub_mean_ua" in row else "-", row["verdict"], elapsed), flush=True)
    return row


def write_csv(path, rows, command):
    columns = ["run", "deck", "corner", "overrides", "pout_dbm", "drain_eff_pct", "pdc_mw", "drain_peak_v", "drain_at_on_v",
               "hv_bulk_v", "hv_bulk_at", "hv_bulk_cycle", "hv_bulk_steady_v",
               "hv_terminal_v", "hv_terminal_at", "hv_terminal_cycle", "hv_terminal_steady_v",
               "lv_peak_v", "lv_peak_at", "lv_peak_cycle", "lv_peak_steady_v",
               "iso_forward_v", "iso_forward_at", "iso_forward_cycle", "iso_forward_steady_v",
               "junction_v", "junction_at", "junction_cycle", "junction_steady_v", "well_below_ring_v",
               "sub_mean_ua", "sub_peak_ma", "vcas_range_v", "vcas_steady_v", "hv_bulk_each", "verdict", "sim_s"]
    with open(path, "w", newline="") as handle:
        handle.write("# made by %s\n" % command)
        writer = csv.DictWriter(handle, fieldnames=columns, extrasaction="ignore")
        writer.writeheader()
        for row in rows:
            writer.writerow({key: ("%.3f" % value if isinstance(value, float) else value) for key, value in row.items()})


def read_rows(path):
    """Rows of an earlier csv of this script, by run name, in file order."""
    if not path.exists():
        return {}
    lines = [line for line in path.read_text().splitlines() if not line.startswith("#")]
    return {row["run"]: row for row in csv.DictReader(lines)}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tune", action="store_true", help="run the tuning sweeps into tuning.csv")
    parser.add_argument("--only", nargs="*", help="attempt or variant keys to run, default all")
    parser.add_argument("--match", help="run only the runs whose name holds this text, and keep the other rows of the csv")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    if args.tune:
        specs = tuning_runs()
        target = HERE / "tuning.csv"
    else:
        keys = args.only or list(ATTEMPTS) + list(VARIANTS)
        specs = []
        for key in keys:
            deck, overrides = (ATTEMPTS[key], {}) if key in ATTEMPTS else VARIANTS[key]
            specs += [("%s_%s" % (key, corner), deck, corner, overrides) for corner in CORNERS]
        target = HERE / "results.csv"
    if args.match:
        specs = [spec for spec in specs if args.match in spec[0]]
        if not specs:
            raise SystemExit("no run name holds %r" % args.match)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        rows = list(pool.map(job, specs))
    if args.match or args.only:
        # Merge: rows of this run replace those of the same name, the rest are kept in order.
        merged = read_rows(target)
        merged.update({row["run"]: row for row in rows})
        rows = list(merged.values())
        command = "study/hv_bulk/run_study.py%s, with the runs %s rerun into it" % (
            " --tune" if args.tune else "", "holding %r" % args.match if args.match else "of " + " ".join(args.only))
    else:
        command = " ".join(["study/hv_bulk/run_study.py"] + sys.argv[1:])
    write_csv(target, rows, command)


if __name__ == "__main__":
    main()
