import json
import os
import shutil
import sys
import tempfile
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

# DESIGN RULES
# The kit's SG13_dev PCell library carries the SG13G2 layout rules by rule ID (Cnt_a for Cnt.a) in its
# technology file. The library reads every rule it uses from there and names it after the rule.

def _technology_rules(name=KIT):
    path = kit_root(name) / "libs.tech" / "klayout" / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
    try:
        rules = json.loads(path.read_text())["techParams"]
    except (OSError, ValueError, KeyError) as error:
        raise KitError(f"cannot read the layout rules of {name} from {path}: {error}") from error
    if not isinstance(rules, dict) or not rules:
        raise KitError(f"{path} holds no layout rules")
    return rules


RULES = _technology_rules()


def rule(rule_id):
    """A layout rule of the kit in um, by its ID with an underscore (Cnt_a for Cnt.a)."""
    value = RULES.get(rule_id)
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise KitError(f"the kit has no numeric layout rule {rule_id}")
    return float(value)


# CUT RULES: size, space, lower enclosure, upper enclosure, endcap enclosure on two opposite sides
CUT_RULES = {
    "Cont": dict(size=rule("Cnt_a"), space=rule("Cnt_b"), below=rule("Cnt_c"), above=rule("M1_c"),
                 endcap=rule("M1_c1")),
    "Via1": dict(size=rule("V1_a"), space=rule("V1_b"), below=rule("V1_c"), above=rule("Mn_c"),
                 endcap=rule("V1_c1")),
    "TopVia1": dict(size=rule("TV1_a"), space=rule("TV1_b"), below=rule("TV1_c"), above=rule("TV1_d"), endcap=0.0),
    "TopVia2": dict(size=rule("TV2_a"), space=rule("TV2_b"), below=rule("TV2_c"), above=rule("TV2_d"), endcap=0.0),
}
for _cut in ("Via2", "Via3", "Via4"):
    CUT_RULES[_cut] = dict(size=rule("Vn_a"), space=rule("Vn_b"), below=rule("Vn_c"), above=rule("Mn_c"),
                           endcap=rule("Vn_c1"))
# a cut array above 3 x 3 needs the wider space of V1.b1 and Vn.b1
ARRAY_SPACE = {"Via1": rule("V1_b1"), "Via2": rule("Vn_b1"), "Via3": rule("Vn_b1"), "Via4": rule("Vn_b1")}

# METAL RULES: width, space, and the space of a wide line (M1.e, Mn.e)
METAL_RULES = {"Metal1": dict(width=rule("M1_a"), space=rule("M1_b"), wide_space=rule("M1_e"))}
for _metal in ("Metal2", "Metal3", "Metal4", "Metal5"):
    METAL_RULES[_metal] = dict(width=rule("Mn_a"), space=rule("Mn_b"), wide_space=rule("Mn_e"))
METAL_RULES["TopMetal1"] = dict(width=rule("TM1_a"), space=rule("TM1_b"), wide_space=rule("TM1_b"))
METAL_RULES["TopMetal2"] = dict(width=rule("TM2_a"), space=rule("TM2_b"), wide_space=rule("TM2_b"))
SLIT_WIDTH = rule("Slt_c")  # a plate wider than this in both directions needs slits
MIN_AREA = {"Metal1": rule("M1_d"), **{metal: rule("Mn_d") for metal in METALS[1:5]}}  # um2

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
    # The kit writes some PCell modules to fixed names in the temp folder and deletes them after loading, so two
    # processes loading at once can delete each other's file. Each process loads from a folder of its own.
    private = tempfile.mkdtemp(prefix="sg13_dev_")
    shared, tempfile.tempdir = tempfile.tempdir, private
    try:
        import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    finally:
        tempfile.tempdir = shared
        shutil.rmtree(private, ignore_errors=True)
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
