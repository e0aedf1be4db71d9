import os
import sys
from pathlib import Path

import klayout.db as db

KIT = "ihp-sg13g2"
DBU = 0.001
GRID = 0.005  # drawing grid of every primitive
DENSITY_SOURCE = "SG13G2 Process Specification, section 2.15 Maximum Current Densities"


class KitError(RuntimeError):
    pass


def kit_root(name=KIT):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root) / name
    if not path.is_dir():
        raise KitError(f"kit {name} is not installed under {root}")
    return path


# LAYERS (GDS layer, datatype) of the SG13G2 layer table
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "pSD": (14, 0),
    "Metal2": (10, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
    "TopVia2": (133, 0),
    "TopMetal2": (134, 0),
    # resistor and MIM layers, drawn by the kit's PCells and read back by checks and tests
    "SalBlock": (28, 0),
    "MIM": (36, 0),
    "EXTBlock": (111, 0),
    "PolyRes": (128, 0),
    "Vmim": (129, 0),
}
PIN_DATATYPE = 2
TEXT_DATATYPE = 25

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
CUTS = {  # cut between METALS[i] and METALS[i + 1]
    "Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4",
    "Metal5": "TopVia1", "TopMetal1": "TopVia2",
}

# CUT RULES (SG13G2 Layout Rules, sections 5.14 Cont, 5.19 Via1, 5.20 Via(n), 5.21 TopVia1, 5.24 TopVia2)
# size, space, lower enclosure, upper enclosure, endcap enclosure on two opposite sides
CUT_RULES = {
    "Cont": dict(size=0.16, space=0.18, below=0.07, above=0.0, endcap=0.05),
    "Via1": dict(size=0.19, space=0.22, below=0.01, above=0.005, endcap=0.05),
    "Via2": dict(size=0.19, space=0.22, below=0.005, above=0.005, endcap=0.05),
    "Via3": dict(size=0.19, space=0.22, below=0.005, above=0.005, endcap=0.05),
    "Via4": dict(size=0.19, space=0.22, below=0.005, above=0.005, endcap=0.05),
    "TopVia1": dict(size=0.42, space=0.42, below=0.10, above=0.42, endcap=0.0),
    "TopVia2": dict(size=0.90, space=1.06, below=0.50, above=0.50, endcap=0.0),
}
# a cut array above 3 x 3 needs the wider space of V1.b1 and Vn.b1
ARRAY_SPACE = {"Via1": 0.29, "Via2": 0.29, "Via3": 0.29, "Via4": 0.29}

# METAL RULES (SG13G2 Layout Rules, sections 5.16, 5.17, 5.22 and 5.25)
METAL_RULES = {
    "Metal1": dict(width=0.16, space=0.18, wide_space=0.22),
    "Metal2": dict(width=0.20, space=0.21, wide_space=0.24),
    "Metal3": dict(width=0.20, space=0.21, wide_space=0.24),
    "Metal4": dict(width=0.20, space=0.21, wide_space=0.24),
    "Metal5": dict(width=0.20, space=0.21, wide_space=0.24),
    "TopMetal1": dict(width=1.64, space=1.64, wide_space=1.64),
    "TopMetal2": dict(width=2.00, space=2.00, wide_space=2.00),
}

# CURRENT DENSITY (Process Specification, section 2.15 Maximum Current Densities)
# narrow lines have a fixed current in mA, wide lines a density in mA/um
CURRENT_LIMITS = {
    "Metal1": dict(narrow=(0.16, 0.36, 0.36), density=1.0),
    "Metal2": dict(narrow=(0.20, 0.30, 0.6), density=2.0),
    "Metal3": dict(narrow=(0.20, 0.30, 0.6), density=2.0),
    "Metal4": dict(narrow=(0.20, 0.30, 0.6), density=2.0),
    "Metal5": dict(narrow=(0.20, 0.30, 0.6), density=2.0),
    "TopMetal1": dict(narrow=None, density=15.0),
    "TopMetal2": dict(narrow=None, density=16.0),
}
CUT_CURRENT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}

# SHEET RESISTANCE in ohm per square, typical (Process Specification, section 2.13)
SHEET_RESISTANCE = {
    "Metal1": 0.110, "Metal2": 0.088, "Metal3": 0.088, "Metal4": 0.088, "Metal5": 0.088,
    "TopMetal1": 0.018, "TopMetal2": 0.011,
}


def line_limit_ma(layer, width_um):
    """Largest current a line of this layer and width may carry."""
    rule = CURRENT_LIMITS[layer]
    minimum = METAL_RULES[layer]["width"]
    if width_um < minimum - 1e-9:
        raise ValueError(f"{layer} line of {width_um} um is below the minimum width {minimum} um")
    narrow = rule["narrow"]
    if narrow is not None and width_um <= narrow[1] + 1e-9:
        return narrow[2]
    return rule["density"] * width_um


def layer(layout, name, datatype=None):
    number, kind = LAYERS[name]
    return layout.layer(number, kind if datatype is None else datatype)


_library = None


def pcell_library():
    """Load the kit's SG13_dev PCells into plain klayout.db."""
    global _library
    if _library is not None:
        return _library
    python = kit_root() / "libs.tech" / "klayout" / "python"
    if not python.is_dir():
        raise KitError(f"no KLayout python folder at {python}")
    sys.modules.setdefault("pya", db)
    for path in (str(python / "pycell4klayout-api" / "source" / "python"), str(python)):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    _library = db.Library.library_by_name("SG13_dev")
    if _library is None:
        raise KitError("the SG13_dev PCell library did not register")
    return _library


def new_layout():
    pcell_library()
    layout = db.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    return layout


def pcell(layout, name, **params):
    pcell_library()
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    if cell is None:
        raise KitError(f"SG13_dev has no PCell {name}")
    return cell


# LAYOUT HELPERS

def snap(value, step=GRID):
    """Nearest point of the drawing grid, in um."""
    return round(round(value / step) * step, 3)


def units(value_um):
    return int(round(value_um / DBU))


def region(cell, layer_name):
    """Every drawn shape of a layer in the cell and below it."""
    number, datatype = LAYERS[layer_name]
    index = cell.layout().find_layer(number, datatype)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))
