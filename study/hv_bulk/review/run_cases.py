#!/usr/bin/env python3
import argparse
from concurrent.futures import ThreadPoolExecutor

import re

import numpy as np

import review


def one(spec):
    deck, corner, args = spec
    name = "%s_%s" % (deck, corner)
    folder, text = review.run(name, "decks/%s.cir" % deck, corner)
    report, time_axis, worst, wave = review.summary(folder, text, args.window, name)
    if args.brief:
        rload = float(re.search(r"\brload=(\S+)", text).group(1))
        pout, efficiency = review.power(wave, 40, 60, rload)
        peaks = ["%s %.3f@%.1f" % (key.split("_")[0], np.max(worst[key]), time_axis[np.argmax(worst[key])] / review.PERIOD)
                 for key in review.LIMITS]
        if not args.keep:
            (folder / "run.raw").unlink()
        return "%-28s %6.2f dBm %5.1f %% | %s" % (name, pout, efficiency, " | ".join(peaks))
    lines = [report]
    if args.power:
        start, stop = args.power
        pout, efficiency = review.power(wave, start, stop)
        lines.append("  pout %.2f dBm, drain efficiency %.1f %% over cycles %g-%g" % (pout, efficiency, start, stop))
    for key in ("i(l1p)", "i(l1n)"):
        if key in wave:
            lines.append("  %s peak %.1f mA" % (key, 1e3 * np.max(abs(wave[key]))))
    lines.append("  outp/outn peak %.3f V, min %.3f V" % (max(np.max(wave["v(outp)"]), np.max(wave["v(outn)"])),
                                                        min(np.min(wave["v(outp)"]), np.min(wave["v(outn)"]))))
    if args.cycles:
        table = review.per_cycle(time_axis, worst)
        first, last = args.cycle_range or (0, len(table["junction"]))
        lines.append("  cycles %d to %d" % (first, last - 1))
        for key in table:
            lines.append("  %-12s " % key + " ".join("%.2f" % v for v in table[key][first:last]))
    if not args.keep:
        (folder / "run.raw").unlink()
    return "\n".join(lines)


parser = argparse.ArgumentParser()
parser.add_argument("decks", nargs="+")
parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_cold"])
parser.add_argument("--window", nargs=2, type=float, action="append")
parser.add_argument("--power", nargs=2, type=float)
parser.add_argument("--cycles", action="store_true")
parser.add_argument("--cycle-range", nargs=2, type=int)
parser.add_argument("--brief", action="store_true")
parser.add_argument("--keep", action="store_true")
parser.add_argument("--jobs", type=int, default=3)
args = parser.parse_args()
specs = [(deck, corner, args) for deck in args.decks for corner in args.corners]
with ThreadPoolExecutor(min(args.jobs, 3)) as pool:
    for text in pool.map(one, specs):
        print(text, flush=True)
