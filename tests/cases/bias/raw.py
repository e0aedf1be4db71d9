import numpy as np


def header(names, points, flags="real", plot="Transient Analysis"):
    lines = ["Title: case", "Date: none", f"Plotname: {plot}", f"Flags: {flags}",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def real(columns):
    """A one-plot binary raw file from name to array."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    return header(names, data.shape[0]) + data.tobytes()


def complex_plot(columns):
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    doubled = np.repeat(data, 2, axis=1)
    return header(names, data.shape[0], flags="complex", plot="AC Analysis") + doubled.tobytes()


def two_plots(columns):
    return real(columns) + real(columns)


def cut_short(columns):
    return real(columns)[:-12]
