import numpy as np

TIME = [0.0, 1e-9, 2e-9, 3e-9]
VOLTAGE = [0.0, 0.5, 1.0, 0.25]
CURRENT = [-1e-3, -2e-3, 0.0, 4e-3]
NAMES = ["time", "v(out)", "i(vpa)"]


def header(names=NAMES, points=len(TIME), flags="real", plot="Transient Analysis", count=None, rows=None,
           extra=(), marker="Binary:"):
    lines = ["Title: raw reader case", "Date: none", "Command: ngspice-45", f"Plotname: {plot}",
             f"Flags: {flags}", f"No. Variables: {len(names) if count is None else count}", f"No. Points: {points}"]
    lines += list(extra) + ["Variables:"]
    kinds = {"t": "time", "v": "voltage", "i": "current"}
    if rows is None:
        rows = [f"\t{index}\t{name}\t{kinds[name[0]]}" for index, name in enumerate(names)]
    return ("\n".join(lines + rows + [marker]) + "\n").encode()


def data(columns=(TIME, VOLTAGE, CURRENT)):
    return np.column_stack([np.asarray(column, dtype="<f8") for column in columns]).tobytes()


def good():
    return header() + data()


def cut_short(size):
    return good()[:-size]


def complex_plot():
    # each value is a real and an imaginary double
    values = np.column_stack([np.asarray(column, dtype="<f8") for column in (TIME, TIME, VOLTAGE, VOLTAGE)])
    return header(names=["frequency", "v(out)"], flags="complex", plot="AC Analysis",
                  rows=["\t0\tfrequency\tfrequency", "\t1\tv(out)\tvoltage"]) + values.tobytes()


def two_plots():
    return good() + good()


def ascii_values():
    rows = [f" {index}\t{t:.15e}\n\t{v:.15e}\n\t{i:.15e}\n" for index, (t, v, i) in enumerate(zip(TIME, VOLTAGE, CURRENT))]
    return header(marker="Values:") + "".join(rows).encode()


# GARBLED HEADERS
# name: (file bytes, words of the expected error)
GARBLED = {
    "no_flags": (good().replace(b"Flags: real\n", b""), "no Flags line"),
    "two_flags": (header(extra=["Flags: real"]) + data(), "2 Flags lines"),
    "count_above_list": (header(count=4) + data(), "lists 3 variables against No. Variables 4"),
    "count_below_list": (header(count=2) + data(), "lists 3 variables against No. Variables 2"),
    "count_not_a_number": (header(count="3a") + data(), "no variable or point count"),
    "no_points": (header(points=0) + b"", "3 variables and 0 points"),
    "no_variables": (header(names=[], count=0), "0 variables"),
    "no_variable_list": (good().replace(b"Variables:\n", b""), "no Variables line"),
    "variable_index": (header(rows=["\t0\ttime\ttime", "\t2\tv(out)\tvoltage", "\t1\ti(vpa)\tcurrent"]) + data(),
                       "garbled variable line '\\\\t2\\\\tv\\(out\\)"),
    "variable_twice": (header(names=["time", "v(out)", "v(out)"]) + data(), "listed twice"),
    "line_without_colon": (good().replace(b"Date: none", b"Date none"), "garbled header line 2"),
    "not_utf8": (good().replace(b"raw reader case", b"raw \xff\xfe case"), "garbled header"),
    "dimensions": (header(extra=["Dimensions: 2,2"]) + data(), "multi-dimensional"),
}
