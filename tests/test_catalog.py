import klayout.db as db
import pytest

from sg13prims import catalog
from sg13prims.bias import CascodeBias
from sg13prims.driver import Inverter, TaperedDriver
from sg13prims.fixtures import TappedMos
from sg13prims.mos import MosArray
from sg13prims.quantities import ParamError
from sg13prims.rings import GuardRing, IsolationRing
from sg13prims.strap import Strap
from sg13prims.switch import SwitchPair
from sg13prims.viastack import ViaStack

CLASSES = [Strap, ViaStack, GuardRing, IsolationRing, MosArray, SwitchPair, Inverter, TaperedDriver, CascodeBias]

# SG13G2 layer table, drawing, pin and text datatypes
METALS = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67, "TopMetal1": 126, "TopMetal2": 134}
CUTS = {"Cont": 6, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66, "TopVia1": 125, "TopVia2": 133}
CONDUCTORS = ["Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2"]
NUMBERS = dict(METALS, **CUTS, Activ=1)
GATPOLY = 5
TEXT = 25
NO_DEVICE = ["strap_min", "strap_typ", "viastack_min", "viastack_typ", "guardring_min", "guardring_typ",
             "isolationring_min", "isolationring_typ"]


# LEF READER

def nm(text):
    return int(round(float(text) * 1000))


def read_lef(text):
    """ORIGIN, SIZE and pin rectangles of the one macro; a line it does not know is an error."""
    found = dict(origin=None, size=None, pins={})
    net, layer, section = None, None, None
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] in ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "MACRO", "CLASS", "FOREIGN",
                                     "SYMMETRY", "DIRECTION", "USE", "PORT", "POLYGON"):
            continue
        if words[0] == "ORIGIN":
            found["origin"] = (nm(words[1]), nm(words[2]))
        elif words[0] == "SIZE":
            found["size"] = (nm(words[1]), nm(words[3]))
        elif words[0] == "PIN":
            net, section = words[1], "pin"
            found["pins"][net] = []
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            if section == "pin":
                found["pins"][net].append((layer, db.Box(*[nm(word) for word in words[1:5]])))
        elif words[0] == "END":
            continue
        else:
            raise ValueError(f"cannot read {line.strip()!r}")
    if found["origin"] is None or found["size"] is None:
        raise ValueError("no ORIGIN or no SIZE")
    return found


# CATALOG

@pytest.fixture(scope="module")
def written(tmp_path_factory):
    root = tmp_path_factory.mktemp("catalog")
    catalog.main(["--out", str(root)])
    return root


def gds_top(root, name):
    layout = db.Layout()
    layout.read(str(root / "gds" / f"{name}.gds"))
    return layout, layout.cell(name)


def test_every_class_has_a_smallest_and_a_typical_cell():
    for kind in CLASSES:
        for size in ("min", "typ"):
            name = f"{kind.__name__.lower()}_{size}"
            assert name in catalog.CATALOG, f"no cell {name}"
            assert issubclass(catalog.CATALOG[name][0], kind)
    for name, (kind, _, _) in catalog.CATALOG.items():
        owners = [owner for owner in CLASSES if name.startswith(f"{owner.__name__.lower()}_")]
        assert len(owners) == 1 and issubclass(kind, owners[0]), f"{name} is not named after its class"


def test_every_cell_has_four_views(written):
    for name in catalog.CATALOG:
        for view, suffix in (("gds", "gds"), ("spice", "spice"), ("cdl", "cdl"), ("lef", "lef")):
            path = written / view / f"{name}.{suffix}"
            assert path.stat().st_size > 0, f"{path} is empty"


# LEF ORIGIN

def test_guard_ring_origin_by_hand():
    # ring 0.3 um with pSD 0.03 um past its Activ on both sides, round an opening of 0.5 um at the origin
    text = GuardRing(name="ring", kind="ptap", inner_width="0.5 um", inner_height="0.5 um", ring_width="0.3 um",
                     net="VSS").lef()
    assert "  ORIGIN 0.360 0.360 ;" in text.splitlines()
    assert "  SIZE 1.220 BY 1.220 ;" in text.splitlines()


def test_isolation_ring_origin_by_hand():
    text = IsolationRing(name="iso", inner_width="1.08 um", inner_height="1.08 um", ring_width="0.85 um",
                         net="VDDD").lef()
    assert "  ORIGIN 0.850 0.850 ;" in text.splitlines()
    assert "  SIZE 2.780 BY 2.780 ;" in text.splitlines()


def test_a_cell_at_the_origin_keeps_origin_zero():
    assert "  ORIGIN 0 0 ;" in Strap(name="strap", length="10 um", current="1 mA").lef().splitlines()


def test_a_bare_mos_array_names_its_missing_pin():
    array = MosArray(name="sw", model="sg13_lv_nmos", finger_width="5 um", length="0.13 um", fingers=8, current="2 mA")
    with pytest.raises(ValueError, match="port d has no pin shape"):
        array.lef()


@pytest.mark.parametrize("name", list(catalog.CATALOG))
def test_lef_origin_and_pins_agree_with_the_gds_file(written, name):
    macro = read_lef((written / "lef" / f"{name}.lef").read_text())
    layout, top = gds_top(written, name)
    bounds = top.bbox()
    assert macro["origin"] == (-bounds.left, -bounds.bottom)
    assert macro["size"] == (bounds.width(), bounds.height())
    for net, shapes in macro["pins"].items():
        for layer, shape in shapes:
            metal = db.Region(top.begin_shapes_rec(layout.layer(METALS[layer], 0))).merged()
            assert (db.Region(shape) - metal).is_empty(), f"{name}: pin {net} leaves its {layer}"


# CELLS WITHOUT A DEVICE
# The sign-off's LVS refuses a cell with no device, so these tests stand in for it.

def nets_of(layout, top):
    """{net name: shapes on each conductor}, with nets named by the labels of the text datatype."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(NUMBERS[name], 0), name) for name in CONDUCTORS}
    for name in CONDUCTORS:
        l2n.connect(regions[name])
    for lower, cut, upper in zip(CONDUCTORS[0::2], CONDUCTORS[1::2], CONDUCTORS[2::2]):
        l2n.connect(regions[lower], regions[cut])
        l2n.connect(regions[cut], regions[upper])
    for name, number in METALS.items():
        l2n.connect(regions[name], l2n.make_text_layer(layout.layer(number, TEXT), f"{name}_text"))
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    found = {}
    for net in circuit.each_net():
        shapes = sum(l2n.shapes_of_net(net, regions[name], True).count() for name in CONDUCTORS)
        if shapes:
            found[net.name or f"unnamed{net.cluster_id}"] = shapes
    return found


@pytest.mark.parametrize("name", NO_DEVICE)
def test_cell_without_a_device_is_one_net_named_by_its_pin(written, name):
    layout, top = gds_top(written, name)
    gates = db.Region(top.begin_shapes_rec(layout.layer(GATPOLY, 0))) & db.Region(
        top.begin_shapes_rec(layout.layer(NUMBERS["Activ"], 0)))
    assert gates.is_empty(), f"{name} holds a transistor"
    ports = catalog.build(name).ports
    assert list(nets_of(layout, top)) == list(ports)


@pytest.mark.parametrize("name", ["guardring_min", "guardring_typ", "isolationring_min", "isolationring_typ"])
def test_tap_ring_is_closed(written, name):
    layout, top = gds_top(written, name)
    for number in (NUMBERS["Activ"], METALS["Metal1"]):
        pieces = list(db.Region(top.begin_shapes_rec(layout.layer(number, 0))).merged().each())
        assert len(pieces) == 1 and pieces[0].holes() == 1, f"{name}: layer {number} is no closed ring"


def test_catalog_rejects_an_unknown_cell(capsys):
    with pytest.raises(SystemExit):
        catalog.main(["no_such_cell"])


# FIXTURES

def test_tapped_mos_refuses_a_line_end_past_its_metal2():
    # 2.5 mA over 8 fingers is 0.625 mA on an inner line, and a 0.3 um Metal2 line carries 0.6 mA
    array = MosArray(name="core", model="sg13_lv_nmos", finger_width="5 um", length="0.13 um", fingers=8,
                     current="2.5 mA")
    with pytest.raises(ParamError, match="0.625 mA, above 0.600 mA"):
        TappedMos("tapped", array)
