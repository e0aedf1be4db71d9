import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

MARKER = b"Binary:\n"


class SimulationError(RuntimeError):
    pass


# NGSPICE

def spiceinit(error=SimulationError):
    path = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not path.is_file():
        raise error(f"missing {path}")
    return path


def ngspice(folder, deck_name, error=SimulationError, timeout=600):
    """Run one deck in its folder on one thread; returns the log and the wall time."""
    folder = Path(folder)
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    start = time.perf_counter()
    try:
        result = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, env=env, timeout=timeout,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise error("ngspice is not on PATH")
    except subprocess.TimeoutExpired:
        raise error(f"ngspice ran past {timeout} s in {folder}")
    wall = time.perf_counter() - start
    (folder / "ngspice.log").write_text(result.stdout)
    if result.returncode != 0:
        raise error(f"ngspice exited with {result.returncode}, see {folder / 'ngspice.log'}")
    if re.search(r"^\s*Error", result.stdout, re.MULTILINE | re.IGNORECASE):
        raise error(f"ngspice reported an error, see {folder / 'ngspice.log'}")
    return result.stdout, wall


# RAW FILES

def read_raw(path, axis=None, error=SimulationError):
    """Vectors of a binary ngspice raw file holding exactly one real plot, by lower-case name.

    With `axis`, the first vector must carry that name and increase.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no raw file {path}")
    blob = path.read_bytes()
    start = blob.find(MARKER)
    if start < 0:
        raise error(f"{path} is no binary raw file")
    try:
        header = blob[:start].decode()
    except UnicodeDecodeError:
        raise error(f"{path} has a garbled header")
    fields = dict(re.findall(r"^([A-Za-z. ]+):\s*(.*)$", header, re.MULTILINE))

    flags = fields.get("Flags", "").split()
    if not flags:
        raise error(f"{path} has no Flags line")
    if flags != ["real"]:
        kind = "complex data, " if "complex" in flags else ""
        raise error(f"{path} is flagged {' '.join(flags)!r}, {kind}not one real plot")
    if header.count("Plotname:") > 1:
        raise error(f"{path} holds {header.count('Plotname:')} plot headers before its data")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise error(f"{path} has no variable or point count")

    listing = header.split("Variables:\n", 1)
    rows = listing[1].splitlines() if len(listing) == 2 else []
    names = []
    for row in rows[:count]:
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {row!r}")
        names.append(parts[1].lower())
    if len(names) != count or points < 1:
        raise error(f"{path} lists {len(names)} of {count} variables and {points} points")
    if axis is not None and names[0] != axis:
        raise error(f"{path} starts with {names[0]}, not {axis}")

    data = blob[start + len(MARKER):]
    size = 8 * count * points
    if len(data) < size:
        raise error(f"{path} is cut short: {len(data)} of {size} bytes")
    if len(data) > size:
        if b"Plotname:" in data[size:size + 4096] or b"Title:" in data[size:size + 4096]:
            raise error(f"{path} holds more than one plot (several plots in one file)")
        raise error(f"{path} has {len(data) - size} bytes past its last point")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise error(f"{path} holds values that are not finite")
    wave = {name: values[:, index] for index, name in enumerate(names)}
    if axis is not None and np.any(np.diff(wave[axis]) <= 0):
        raise error(f"{path}: {axis} does not increase")
    return wave
