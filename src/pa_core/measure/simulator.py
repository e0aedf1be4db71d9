import os
import re
import subprocess
import time
import tomllib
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


# CORNERS

def corner_table(path, error=SimulationError):
    """Corners of the limits file by name: process, vdd, temp, the resistor and capacitor sections (typ unless
    given), their params, and each param also as a key of its own."""
    path = Path(path)
    if not path.is_file():
        raise error(f"no limits file {path}")
    found = {}
    for corner in tomllib.loads(path.read_text()).get("corner", []):
        try:
            params = {key: float(value) for key, value in corner.get("params", {}).items()}
            found[corner["name"]] = dict(params, name=corner["name"], process=corner["process"],
                                         vdd=float(corner["vdd"]), temp=float(corner["temp"]),
                                         res=corner.get("res", "typ"), cap=corner.get("cap", "typ"), params=params)
        except (KeyError, TypeError, ValueError) as problem:
            raise error(f"{path}: corner {corner.get('name')} lacks or garbles {problem}")
    if not found:
        raise error(f"{path} lists no corner")
    return found


def corner_libraries(corner):
    """The kit's corner sections of a corner, one .lib line each."""
    process = corner["process"]
    return [f".lib cornerMOSlv.lib mos_{process}", f".lib cornerMOShv.lib mos_{process}",
            f".lib cornerRES.lib res_{corner['res']}", f".lib cornerCAP.lib cap_{corner['cap']}",
            f".lib cornerDIO.lib dio_{process}"]


# RAW FILES
FIELD = re.compile(r"([A-Z][A-Za-z. ]*):[ \t]*(.*)")
ONCE = ("Plotname", "Flags", "No. Variables", "No. Points")


def read_raw(path, axis=None, error=SimulationError):
    """Vectors of a binary ngspice raw file holding exactly one real plot, by lower-case name.

    With `axis`, the first vector must carry that name and increase.
    """
    path = Path(path)
    if not path.is_file():
        raise error(f"no raw file {path}")
    blob = path.read_bytes()
    end = blob.find(b"\n" + MARKER)
    if end < 0:
        if b"\nValues:\n" in blob:
            raise error(f"{path} is no binary raw file but ASCII, write it with filetype=binary")
        raise error(f"{path} is no binary raw file")
    try:
        lines = blob[:end].decode().splitlines()
    except UnicodeDecodeError:
        raise error(f"{path} has a garbled header")
    data = blob[end + 1 + len(MARKER):]

    # HEADER FIELDS
    if "Variables:" not in lines:
        raise error(f"{path} has a garbled header, no Variables line")
    split = lines.index("Variables:")
    fields = {}
    for number, line in enumerate(lines[:split], 1):
        match = FIELD.fullmatch(line)
        if not match:
            raise error(f"{path} has a garbled header line {number}: {line!r}")
        fields.setdefault(match.group(1), []).append(match.group(2).strip())
    if len(fields.get("Plotname", [])) > 1:
        raise error(f"{path} holds {len(fields['Plotname'])} plot headers before its data")
    if "Flags" not in fields:
        raise error(f"{path} has no Flags line")
    flags = fields["Flags"][0].split()
    if flags != ["real"]:
        kind = "complex data, " if "complex" in flags else ""
        raise error(f"{path} is flagged {' '.join(flags)!r}, {kind}not one real plot")
    for key in ONCE:
        if len(fields.get(key, [])) != 1:
            raise error(f"{path} has a garbled header, {len(fields.get(key, []))} {key} lines")
    if "Dimensions" in fields:
        raise error(f"{path} holds multi-dimensional vectors, not one plain plot")
    try:
        count = int(fields["No. Variables"][0])
        points = int(fields["No. Points"][0])
    except ValueError:
        raise error(f"{path} has a garbled header, no variable or point count")
    if count < 1 or points < 1:
        raise error(f"{path} has a garbled header, {count} variables and {points} points")

    # VARIABLE LIST
    rows = lines[split + 1:]
    if len(rows) != count:
        raise error(f"{path} has a garbled header, it lists {len(rows)} variables against No. Variables {count}")
    names = []
    for row in rows:
        parts = row.split()
        if len(parts) < 3 or parts[0] != str(len(names)):
            raise error(f"{path}: garbled variable line {row!r}")
        names.append(parts[1].lower())
    if len(set(names)) != count:
        raise error(f"{path} has a garbled header, a variable is listed twice")
    if axis is not None and names[0] != axis:
        raise error(f"{path} starts with {names[0]}, not {axis}")

    # DATA
    size = 8 * count * points
    if len(data) < size:
        raise error(f"{path} is cut short: {len(data)} of {size} bytes")
    if len(data) > size:
        if data.find(b"Plotname:", size) >= 0 or data.find(b"Title:", size) >= 0:
            raise error(f"{path} holds more than one plot (several plots in one file)")
        raise error(f"{path} has {len(data) - size} bytes past its last point")
    values = np.frombuffer(data, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(values)):
        raise error(f"{path} holds values that are not finite")
    wave = {name: values[:, index] for index, name in enumerate(names)}
    if axis is not None and np.any(np.diff(wave[axis]) <= 0):
        raise error(f"{path}: {axis} does not increase")
    return wave
