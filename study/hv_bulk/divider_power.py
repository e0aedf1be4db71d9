#!/usr/bin/env python3
"""Power in the two well resistors of a4_well_divider.cir over the last 20 cycles, at one corner."""
import argparse
import re
import shutil
import subprocess
import sys

import run_study as study
from pa_core.measure.simulator import read_raw

RESISTORS = """rppd at the corner
.include corner.inc
.param {sizes}
V1 a 0 1
XR1 a 0 0 rppd w={{wrw}} l={{lrw}}
V2 b 0 1
XR2 b 0 0 rppd w={{wrw}} l={{lrg}}
.control
op
print -1/i(v1)
print -1/i(v2)
.endc
.end
"""


def resistances(folder, deck_text):
    """Upper and lower well resistors of the deck, simulated alone at the run's corner."""
    sizes = re.search(r"^\.param (wrw=\S+ lrw=\S+ lrg=\S+)$", deck_text, re.MULTILINE)
    if sizes is None:
        raise RuntimeError("no .param line with wrw, lrw and lrg in the deck")
    (folder / "resistors.cir").write_text(RESISTORS.format(sizes=sizes.group(1)))
    result = subprocess.run(["ngspice", "-b", "resistors.cir"], cwd=folder, env=study.ngspice_env(),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    values = [float(line.split("=")[1]) for line in result.stdout.splitlines() if line.startswith("-1/i(v")]
    if len(values) != 2:
        raise RuntimeError("resistor run printed %d values:\n%s" % (len(values), result.stdout))
    return values


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner", choices=study.CORNERS)
    args = parser.parse_args()

    folder, deck_text, _, _ = study.run_one("divider_power_" + args.corner, study.ATTEMPTS["a4d"], args.corner, {})
    upper, lower = resistances(folder, deck_text)
    wave = read_raw(folder / "run.raw", axis="time")
    time_axis = wave["time"]

    def mean(values):
        return study.kept_mean(values, time_axis)

    total = 0.0
    print("%s: well to source %.0f ohm, well to VSS %.0f ohm" % (args.corner, upper, lower))
    for side in "pn":
        source, well = wave["v(x1%s)" % side], wave["v(w%s)" % side]
        power = mean((source - well) ** 2) / upper + mean(well ** 2) / lower
        total += power
        print("side %s: %.3f mW, well mean %.3f V, source mean %.3f V" % (side, 1e3 * power, mean(well), mean(source)))
    print("both sides: %.3f mW" % (1e3 * total))
    shutil.rmtree(folder)


if __name__ == "__main__":
    sys.exit(main())
