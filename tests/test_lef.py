from pathlib import Path

import klayout.db as db
import pytest

from pa_core.cells import CELLS
from sg13prims.driver import TaperedDriver

ROOT = Path(__file__).resolve().parents[1]

# largest spacing of each metal in the SG13G2 Layout Rules, wide metal included
SPACING = {"Metal1": 0.22, "Metal2": 0.24, "Metal3": 0.24, "Metal4": 0.24, "Metal5": 0.24,
           "TopMetal1": 1.64, "TopMetal2": 2.00}

SMALL_CURRENTS = [dict(nmos=0.2, pmos=0.2, nmos_gate=0.1, pmos_gate=0.1, output=0.2)] * 2


# LEF READER

def nm(text):
    return int(round(float(text) * 1000))


def shape(words, line):
    """A RECT or POLYGON statement as a list of points in nm."""
    if words[-1] != ";":
        raise ValueError(f"statement does not end with ';': {line!r}")
    numbers = [nm(word) for word in words[1:-1]]
    if words[0] == "RECT" and len(numbers) == 4:
        x1, y1, x2, y2 = numbers
        if x1 >= x2 or y1 >= y2:
            raise ValueError(f"empty RECT: {line!r}")
        return [(x1, y1), (x2, y1), (x2, y2), (x1, y2)]
    if words[0] == "POLYGON" and len(numbers) >= 8 and len(numbers) % 2 == 0:
        return list(zip(numbers[0::2], numbers[1::2]))
    raise ValueError(f"cannot read shape: {line!r}")


def read_macro(text):
    """Size, pin shapes and obstructions of the one macro in a LEF text; any line not understood is an error."""
    macro = dict(name=None, size=None, pins={}, obs={})
    section, net, layer = None, None, None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        key = words[0]
        if key in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "CLASS", "FOREIGN", "ORIGIN", "SYMMETRY",
                   "DIRECTION", "USE"):
            continue
        if key == "MACRO":
            macro["name"], section = words[1], "macro"
        elif key == "SIZE" and len(words) == 5 and words[2] == "BY":
            macro["size"] = (nm(words[1]), nm(words[3]))
        elif key == "PIN":
            section, net = "pin", words[1]
            macro["pins"][net] = []
        elif key == "PORT" and section == "pin":
            continue
        elif key == "OBS":
            section = "obs"
        elif key == "LAYER" and section in ("pin", "obs"):
            layer = words[1]
        elif key in ("RECT", "POLYGON") and section in ("pin", "obs") and layer:
            target = macro["pins"][net] if section == "pin" else macro["obs"].setdefault(layer, [])
            target.append((layer, shape(words, line)) if section == "pin" else shape(words, line))
        elif key == "END":
            if section == "pin" and len(words) == 2 and words[1] == net:
                section, layer = "macro", None
            elif section == "obs" and len(words) == 1:
                section, layer = "macro", None
            elif len(words) == 1 and section == "pin":
                layer = None  # end of PORT
            elif words[1:] in ([macro["name"]], ["LIBRARY"]):
                section = None
            else:
                raise ValueError(f"line {number}: unexpected {line.strip()!r}")
        else:
            raise ValueError(f"line {number}: cannot read {line.strip()!r}")
    if macro["name"] is None or macro["size"] is None:
        raise ValueError("no MACRO with a SIZE")
    return macro


def polygon(points):
    return db.Polygon([db.Point(x, y) for x, y in points])


# CHECK

def check_macro(text, ports):
    macro = read_macro(text)
    assert sorted(macro["pins"]) == sorted(ports)
    assert all(macro["pins"].values()), "a pin without a shape"
    assert macro["obs"], "no obstruction at all"

    outline = db.Region(db.Box(0, 0, *macro["size"]))
    for layer, shapes in macro["obs"].items():
        for points in shapes:
            assert (db.Region(polygon(points)) - outline).is_empty(), f"{layer} OBS {points[:2]} leaves the outline"

    for net, shapes in macro["pins"].items():
        for layer, points in shapes:
            obs = db.Region([polygon(each) for each in macro["obs"].get(layer, [])])
            pin = db.Region(polygon(points))
            assert (pin & obs).is_empty(), f"{net} pin on {layer} is under an OBS"
            near = pin.sized(nm(SPACING[layer]) - 1) & obs
            assert near.is_empty(), f"{net} pin on {layer} has an OBS within {SPACING[layer]} um"


# CELLS

METAL_LAYERS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
                "TopMetal1": (126, 0), "TopMetal2": (134, 0)}


@pytest.fixture(scope="module", params=["pa_switch", "pa_driver", "pa_bias", "small_driver"])
def primitive(request):
    if request.param == "small_driver":
        return TaperedDriver(name="small_driver", load_capacitance="0.1 pF", input_capacitance="12 fF",
                             last_ratio=1.5, currents=SMALL_CURRENTS)
    return CELLS[request.param]()


def test_lef_pins_are_clear_of_obstructions(primitive):
    check_macro(primitive.lef(), primitive.ports)


def test_lef_covers_every_metal_piece(primitive):
    macro = read_macro(primitive.lef())
    cell = primitive.layout()
    layout = cell.layout()
    for layer, (number, datatype) in METAL_LAYERS.items():
        index = layout.find_layer(number, datatype)
        if index is None:
            continue
        metal = db.Region(cell.begin_shapes_rec(index)).merged()
        covered = db.Region([polygon(points) for points in macro["obs"].get(layer, [])])
        covered += db.Region([polygon(points) for net in macro["pins"].values() for name, points in net
                              if name == layer])
        assert metal.not_interacting(covered).is_empty(), f"{layer} metal under no PIN or OBS"


@pytest.mark.parametrize("name, ports", [("pa_switch", "OUTP OUTN GP GN VCAS VSS VDDD"),
                                         ("pa_driver", "INP INN GP GN VDDD VSS"),
                                         ("pa_bias", "VCAS VDDH VDDD VSS")])
def test_committed_lef_pins_are_clear_of_obstructions(name, ports):
    check_macro((ROOT / "lef" / f"{name}.lef").read_text(), ports.split())


def test_lef_stays_small(primitive):
    assert len(primitive.lef()) < 20000


# PLANTED

PLANTED = """VERSION 5.8 ;
BUSBITCHARS "[]" ;
DIVIDERCHAR "/" ;

MACRO planted
  CLASS BLOCK ;
  FOREIGN planted 0 0 ;
  ORIGIN 0 0 ;
  SIZE 20.000 BY 10.000 ;
  SYMMETRY X Y ;
  PIN A
    DIRECTION INOUT ;
    USE SIGNAL ;
    PORT
      LAYER Metal2 ;
        RECT 0.000 4.000 1.000 5.000 ;
    END
  END A
  OBS
    LAYER Metal1 ;
      RECT 0.000 0.000 20.000 10.000 ;
    LAYER Metal2 ;
      POLYGON 2.000 0.000 2.000 10.000 20.000 10.000 20.000 0.000 ;
  END
END planted

END LIBRARY
"""


def test_planted_lef_passes_as_written():
    check_macro(PLANTED, ["A"])


@pytest.mark.parametrize("old, new, message", [
    ("POLYGON 2.000 0.000 2.000 10.000", "POLYGON 0.500 0.000 0.500 10.000", "under an OBS"),
    ("POLYGON 2.000 0.000 2.000 10.000", "POLYGON 1.100 0.000 1.100 10.000", "within 0.24 um"),
    ("RECT 0.000 4.000 1.000 5.000", "RECT 5.000 4.000 6.000 5.000", "under an OBS"),
    ("20.000 10.000 20.000 0.000 ;", "21.000 10.000 21.000 0.000 ;", "leaves the outline"),
])
def test_planted_lef_fault_is_found(old, new, message):
    assert old in PLANTED
    with pytest.raises(AssertionError, match=message):
        check_macro(PLANTED.replace(old, new), ["A"])


@pytest.mark.parametrize("old, new", [
    ("RECT 0.000 0.000 20.000 10.000 ;", "RECT 0.000 0.000 20.000 ;"),
    ("RECT 0.000 0.000 20.000 10.000 ;", "RECT 0.000 0.000 20.000 10.000"),
    ("SIZE 20.000 BY 10.000 ;", "SIZE 20.000 10.000 ;"),
    ("    LAYER Metal1 ;", "    LAYR Metal1 ;"),
])
def test_lef_reader_refuses_what_it_cannot_read(old, new):
    assert old in PLANTED
    with pytest.raises(ValueError):
        read_macro(PLANTED.replace(old, new))
