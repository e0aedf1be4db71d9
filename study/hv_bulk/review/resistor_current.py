#!/usr/bin/env python3
import sys

import numpy as np

import review

# rppd 2 um by 4.06 um and 2 um by 7.75 um at each corner's temperature (runs/rcal)
RESISTANCE = {"tt": (559.7, 1036.5), "ss_hot": (616.7, 1147.1), "ff_cold": (504.9, 929.9)}
IMAX = 1.2e-3 * 2  # kit pcell rating, rppdG2_ipspec 1.2 mA per um of width

for name in sys.argv[1:]:
    corner = next(key for key in RESISTANCE if name.endswith(key))
    upper, lower = RESISTANCE[corner]
    wave = review.read_raw(review.RUNS / name / "run.raw", axis="time")
    time_axis = wave["time"]
    steady = time_axis >= time_axis[-1] - 20 * review.PERIOD
    total = 0.0
    for side in "pn":
        x1, well = wave["v(x1%s)" % side], wave["v(w%s)" % side]
        for label, current, resistance in (("upper", (x1 - well) / upper, upper), ("lower", well / lower, lower)):
            grid = np.linspace(time_axis[steady][0], time_axis[-1], 20 * 256, endpoint=False)
            sampled = np.interp(grid, time_axis, current)
            rms = np.sqrt(np.mean(sampled ** 2))
            total += rms ** 2 * resistance
            print("%-22s %s %s: peak %.2f mA (whole run %.2f mA), rms %.2f mA, mean %.2f mA, rms/Imax %.2f" % (
                name, side, label, 1e3 * np.max(abs(sampled)), 1e3 * np.max(abs(current)), 1e3 * rms,
                1e3 * np.mean(sampled), rms / IMAX))
    print("%-22s divider power, both sides: %.3f mW" % (name, 1e3 * total))
