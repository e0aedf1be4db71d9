import klayout.db as db
import pytest

from pa_core.cells import CELLS
from sg13prims.rings import GuardRing, IsolationRing

PIN, TEXT = 2, 25  # datatypes of the SG13G2 layer table

RINGS = {
    "ring_ptap": (GuardRing, dict(kind="ptap", inner_width="2 um", inner_height="2 um", ring_width="0.3 um",
                                  net="VSS")),
    "ring_ntap": (GuardRing, dict(kind="ntap", inner_width="2 um", inner_height="2 um", ring_width="0.3 um",
                                  net="VDD")),
    "ring_buried": (GuardRing, dict(kind="ntap", inner_width="2 um", inner_height="2 um", ring_width="1 um",
                                    net="VDD", buried=True)),
    "ring_iso": (IsolationRing, dict(inner_width="3 um", inner_height="3 um", ring_width="0.85 um", net="VDDD")),
}


def label_findings(path):
    """Texts on a pin or text datatype, anywhere in the hierarchy, with no drawn shape of their layer under them.

    Returns the findings and the labels checked, each as (cell, layer, text, x, y) in the top cell's um.
    """
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    findings, checked = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype not in (PIN, TEXT):
            continue
        drawn_index = layout.find_layer(info.layer, 0)
        drawn = db.Region(top.begin_shapes_rec(drawn_index)) if drawn_index is not None else db.Region()
        drawn = list(drawn.merged().each())
        shapes = top.begin_shapes_rec(index)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                # the text's point goes through the whole placement, shift included
                point = shapes.trans() * db.Point(shape.text.x, shape.text.y)
                label = (layout.cell(shapes.cell_index()).name, f"{info.layer}/{info.datatype}", shape.text.string,
                         point.x * layout.dbu, point.y * layout.dbu)
                checked.append(label)
                if not any(polygon.bbox().contains(point) and polygon.inside(point) for polygon in drawn):
                    findings.append(label)
            shapes.next()
    return findings, checked


@pytest.mark.parametrize("name", sorted(RINGS))
def test_ring_labels_sit_on_their_metal(name, tmp_path):
    primitive, values = RINGS[name]
    ring = primitive(name=name, **values)
    path = ring.write_gds(tmp_path / f"{name}.gds")
    findings, checked = label_findings(path)
    assert findings == []
    assert sorted((layer, text) for _, layer, text, _, _ in checked) == [("8/2", values["net"]),
                                                                        ("8/25", values["net"])]


@pytest.mark.parametrize("name", ["pa_switch", "pa_driver", "pa_bias"])
def test_cell_labels_sit_on_their_metal(name, tmp_path):
    cell = CELLS[name]()
    path = cell.write_gds(tmp_path / f"{name}.gds")
    findings, checked = label_findings(path)
    assert findings == []
    assert set(cell.ports) <= {text for _, _, text, _, _ in checked}
    # the ring labels of the subcells are among those checked
    assert any(cell_name.endswith("_iso") for cell_name, _, _, _, _ in checked)


# PLANTED

def planted(tmp_path, label_at):
    """A ring cell placed away from the origin, its label at label_at in the ring's own um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top, ring = layout.create_cell("top"), layout.create_cell("ring")
    metal, text = layout.layer(8, 0), layout.layer(8, TEXT)
    ring.shapes(metal).insert(db.Box(-330, -330, 5330, -30))
    ring.shapes(text).insert(db.Text("VSS", db.Trans(db.Vector(*label_at))))
    top.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans(db.Vector(2400, 2400))))
    path = tmp_path / "planted.gds"
    layout.write(str(path))
    return path


def test_label_on_a_placed_ring_passes(tmp_path):
    findings, checked = label_findings(planted(tmp_path, (2500, -180)))
    assert findings == [] and len(checked) == 1
    assert checked[0][3:] == pytest.approx((4.9, 2.22))


@pytest.mark.parametrize("label_at", [(2500, 200), (6000, -180)])
def test_label_off_its_metal_is_found(tmp_path, label_at):
    findings, _ = label_findings(planted(tmp_path, label_at))
    assert [label[:3] for label in findings] == [("ring", "8/25", "VSS")]


def test_missing_gds_is_an_error(tmp_path):
    with pytest.raises(RuntimeError):
        label_findings(tmp_path / "none.gds")
