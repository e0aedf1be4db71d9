#!/usr/bin/env python3
import argparse
import csv
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import decks
import review
# review puts study/hv_bulk and src on the path, so divider_power comes after it
import divider_power  # noqa: E402

SCRIPT = "study/hv_bulk/review/run_cases.py"
IMAX = 1.2e-3 * 2  # kit pcell rating of rppd, 1.2 mA per um of width, 2 um wide
COLUMNS = ["case", "corner", "pout_dbm", "drain_eff_pct", "power_cycles"]
for key in review.LIMITS:
    COLUMNS += [key + "_v", key + "_cycle"]
COLUMNS += ["well_below_ring_v", "vcas_min_v", "vcas_max_v", "i_l1p_peak_ma", "i_l1n_peak_ma", "out_max_v", "out_min_v",
            "windows", "window_peaks", "cycles", "cycle_peaks",
            "upper_peak_ma", "upper_rms_ma", "lower_peak_ma", "lower_rms_ma", "divider_mw", "command"]


def command(case, corner, args):
    """The one-line command that repeats this run and prints its figures."""
    words = ["python3", SCRIPT, case, "--corners", corner]
    if args.brief:
        words.append("--brief")
    for start, stop in args.window or []:
        words += ["--window", "%g" % start, "%g" % stop]
    if args.power:
        words += ["--power", "%g" % args.power[0], "%g" % args.power[1]]
    if args.study:
        words.append("--study")
    if args.cycles:
        words.append("--cycles")
    if args.cycle_range:
        words += ["--cycle-range", "%d" % args.cycle_range[0], "%d" % args.cycle_range[1]]
    if args.resistors:
        words.append("--resistors")
    return " ".join(words)


# DIVIDER RESISTORS
def resistors(folder, text, wave):
    """Currents of the four well resistors and their power over the last 20 cycles."""
    upper, lower = divider_power.resistances(folder, text)
    time_axis = wave["time"]
    start = time_axis[-1] - 20 * review.PERIOD
    grid = np.linspace(start, time_axis[-1], 20 * 256, endpoint=False)
    lines = []
    worst = {"upper": [0.0, 0.0], "lower": [0.0, 0.0]}
    total = 0.0
    for side in "pn":
        x1, well = wave["v(x1%s)" % side], wave["v(w%s)" % side]
        for label, current, resistance in (("upper", (x1 - well) / upper, upper), ("lower", well / lower, lower)):
            sampled = np.interp(grid, time_axis, current)
            rms = float(np.sqrt(np.mean(sampled ** 2)))
            peak = float(np.max(abs(current)))
            total += rms ** 2 * resistance
            worst[label] = [max(worst[label][0], peak), max(worst[label][1], rms)]
            lines.append("  %s %s %.1f ohm: peak %.2f mA (last 20 cycles %.2f mA), rms %.2f mA, mean %.2f mA, "
                         "rms/Imax %.2f" % (side, label, resistance, 1e3 * peak, 1e3 * np.max(abs(sampled)),
                                            1e3 * rms, 1e3 * np.mean(sampled), rms / IMAX))
    lines.append("  divider power, both sides: %.3f mW" % (1e3 * total))
    row = {"upper_peak_ma": "%.2f" % (1e3 * worst["upper"][0]), "upper_rms_ma": "%.2f" % (1e3 * worst["upper"][1]),
           "lower_peak_ma": "%.2f" % (1e3 * worst["lower"][0]), "lower_rms_ma": "%.2f" % (1e3 * worst["lower"][1]),
           "divider_mw": "%.3f" % (1e3 * total)}
    return lines, row


# ONE RUN
def one(spec):
    case, corner, args = spec
    name = "%s_%s" % (case, corner)
    folder, text = review.run(name, decks.deck(case), corner)
    time_axis, worst, wave = review.rows(folder, text)
    cycle = time_axis / review.PERIOD
    rload = float(re.search(r"\brload=(\S+)", text).group(1))
    row = {"case": case, "corner": corner, "command": command(case, corner, args)}
    cycle_format = "%.1f" if args.brief else "%.2f"
    peaks = {}
    for key in review.LIMITS:
        index = int(np.argmax(worst[key]))
        peaks[key] = (float(worst[key][index]), float(cycle[index]))
        row[key + "_v"] = "%.3f" % peaks[key][0]
        row[key + "_cycle"] = cycle_format % peaks[key][1]

    # BRIEF LINE
    if args.brief:
        pout, efficiency = review.power(wave, 40, 60, rload)
        row.update(pout_dbm="%.2f" % pout, drain_eff_pct="%.1f" % efficiency, power_cycles="40-60")
        lines = ["%-28s %6.2f dBm %5.1f %% | %s" % (name, pout, efficiency, " | ".join(
            "%s %s@%s" % (key, row[key + "_v"], row[key + "_cycle"]) for key in review.LIMITS))]
        if not args.keep:
            (folder / "run.raw").unlink()
        return lines, row

    # ROWS, WINDOWS AND WAVES
    lines = [name]
    windows = args.window or []
    for key, limit in review.LIMITS.items():
        peak, at = peaks[key]
        line = "  %-12s %.3f V at cycle %6.2f (limit %.1f, margin %+.3f)" % (key, peak, at, limit, limit - peak)
        for start, stop in windows:
            mask = (cycle >= start) & (cycle < stop)
            line += " | c%g-%g: %.3f" % (start, stop, np.max(worst[key][mask]))
        lines.append(line)
    if windows:
        row["windows"] = " ".join("%g-%g" % tuple(pair) for pair in windows)
        row["window_peaks"] = "; ".join(key + " " + " ".join(
            "%.3f" % np.max(worst[key][(cycle >= start) & (cycle < stop)]) for start, stop in windows)
            for key in review.LIMITS)
    least = min(float(np.min(wave["v(vddh)"] - wave["v(%s)" % well])) for well in ("wp", "wn"))
    row["well_below_ring_v"] = "%.3f" % least
    lines.append("  well below ring, least: %.3f V" % least)
    if "v(vcas)" in wave:
        row["vcas_min_v"], row["vcas_max_v"] = "%.3f" % np.min(wave["v(vcas)"]), "%.3f" % np.max(wave["v(vcas)"])
        lines.append("  vcas %s..%s V" % (row["vcas_min_v"], row["vcas_max_v"]))
    if args.study:
        study = review.run_study.evaluate(folder, text)
        row.update(pout_dbm="%.2f" % study["pout_dbm"], drain_eff_pct="%.1f" % study["drain_eff_pct"],
                   power_cycles="study")
        lines.append("  run_study: pout %.2f eff %.1f jn %.3f hvb %.3f lv %.3f" % (
            study["pout_dbm"], study["drain_eff_pct"], study["junction_v"], study["hv_bulk_v"], study["lv_peak_v"]))
    if args.power:
        start, stop = args.power
        pout, efficiency = review.power(wave, start, stop, rload)
        row.update(pout_dbm="%.2f" % pout, drain_eff_pct="%.1f" % efficiency, power_cycles="%g-%g" % (start, stop))
        lines.append("  pout %.2f dBm, drain efficiency %.1f %% over cycles %g-%g" % (pout, efficiency, start, stop))
    for key in ("i(l1p)", "i(l1n)"):
        if key in wave:
            row["i_%s_peak_ma" % key[2:-1]] = "%.1f" % (1e3 * np.max(abs(wave[key])))
            lines.append("  %s peak %s mA" % (key, row["i_%s_peak_ma" % key[2:-1]]))
    row["out_max_v"] = "%.3f" % max(np.max(wave["v(outp)"]), np.max(wave["v(outn)"]))
    row["out_min_v"] = "%.3f" % min(np.min(wave["v(outp)"]), np.min(wave["v(outn)"]))
    lines.append("  outp/outn peak %s V, min %s V" % (row["out_max_v"], row["out_min_v"]))

    # PER CYCLE
    if args.cycles:
        table = review.per_cycle(time_axis, worst)
        first, last = args.cycle_range or (0, len(table["junction"]))
        row["cycles"] = "%d-%d" % (first, last - 1)
        row["cycle_peaks"] = "; ".join(key + " " + " ".join("%.2f" % value for value in table[key][first:last])
                                       for key in table)
        lines.append("  cycles %d to %d" % (first, last - 1))
        for key in table:
            lines.append("  %-12s " % key + " ".join("%.2f" % value for value in table[key][first:last]))

    if args.resistors:
        resistor_lines, resistor_row = resistors(folder, text, wave)
        lines += resistor_lines
        row.update(resistor_row)
    if not args.keep:
        (folder / "run.raw").unlink()
    return lines, row


def main():
    parser = argparse.ArgumentParser(description="Generate review decks into their run folders, run and evaluate them.")
    parser.add_argument("cases", nargs="+", help="case names, as listed by decks.py")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--brief", action="store_true", help="one line per run, power over cycles 40 to 60")
    mode.add_argument("--power", nargs=2, type=float, metavar=("START", "STOP"))
    mode.add_argument("--study", action="store_true", help="power and rows of run_study.evaluate beside them")
    parser.add_argument("--window", nargs=2, type=float, action="append", metavar=("START", "STOP"))
    parser.add_argument("--cycles", action="store_true", help="peak of every row in each cycle")
    parser.add_argument("--cycle-range", nargs=2, type=int, metavar=("FIRST", "STOP"))
    parser.add_argument("--resistors", action="store_true", help="well resistor currents and divider power")
    parser.add_argument("--csv", action="store_true", help="print table rows instead of the report")
    parser.add_argument("--keep", action="store_true", help="keep run.raw in the run folder")
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()

    unknown = [case for case in args.cases if case not in decks.CASES]
    if unknown:
        parser.error("no review case named %s (decks.py lists them)" % " ".join(unknown))
    for corner in args.corners:
        try:
            review.corner_file(corner)
        except FileNotFoundError as error:
            parser.error(str(error))
    if args.brief and (args.cycles or args.resistors):
        parser.error("--brief prints no per-cycle or resistor figures")

    specs = [(case, corner, args) for case in args.cases for corner in args.corners]
    writer = csv.DictWriter(sys.stdout, fieldnames=COLUMNS, lineterminator="\n")
    if args.csv:
        writer.writeheader()
    with ThreadPoolExecutor(args.jobs) as pool:
        for lines, row in pool.map(one, specs):
            if args.csv:
                writer.writerow(row)
            else:
                print("\n".join(lines))
            sys.stdout.flush()


if __name__ == "__main__":
    main()
