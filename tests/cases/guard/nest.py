import sys

import klayout.db as db

from sg13prims.kit import LAYERS, METALS, PIN_DATATYPE, TEXT_DATATYPE, new_layout, pcell
from sg13prims.primitive import box
from sg13prims.rings import IsolationRing, isolated_nest

MARGIN = 0.6  # device bounding box to the opening edge
MARGIN_CLOSE = 0.4  # lets a cut-back nBuLay edge still cover the opening
SPACING = 1.0
DEVICES = [
    ("nmos", dict(w="10u", l="0.13u", ng=4)),
    ("nmosHV", dict(w="10u", l="0.45u", ng=4)),
]
CASES = ["good", "good_vbias", "pair_bad_left", "pair_bad_right", "ptap_gap", "nwell_gap", "wrong_net",
         "wrong_net_vbias", "unlabelled", "no_well_ring", "no_iso_ring", "no_rings", "well_short",
         "nbl_ring_only", "nbl_hole", "nbl_edge_1200", "nbl_edge_1250", "no_substrate_ring", "substrate_gap",
         "substrate_wrong_net"]
NBL_EDGE = {"nbl_edge_1200": 1.2, "nbl_edge_1250": 1.25}  # nBuLay edge to the nmos Activ


def devices(layout):
    return [pcell(layout, name, **params) for name, params in DEVICES]


def opening(layout, margin=MARGIN):
    bounds = [device.dbbox() for device in devices(layout)]
    width = sum(bound.width() for bound in bounds) + SPACING * (len(bounds) - 1) + 2 * margin
    height = max(bound.height() for bound in bounds) + 2 * margin
    return width, height


def place_devices(layout, cell, origin, margin=MARGIN):
    x = margin
    for index, device in enumerate(devices(layout)):
        bounds = device.dbbox()
        offset = origin + db.DVector(x - bounds.left, margin - bounds.bottom)
        cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(offset)))
        metal = device.dbbox_per_layer(layout.layer(*LAYERS["Metal1"]))
        label = db.DText(f"D{index}", db.DTrans(offset + db.DVector(0.15, metal.center().y)))
        cell.shapes(layout.layer(LAYERS["Metal1"][0], TEXT_DATATYPE)).insert(label)
        x += bounds.width() + SPACING


def nest(layout, cell, origin=db.DVector(0, 0), well="VSS", supply=None, skip=(), name="nest",
         substrate="VSS", margin=MARGIN):
    """Devices in a nest of rings; supply overrides the isolation ring net and skip drops rings by role."""
    width, height = opening(layout, margin)
    place_devices(layout, cell, origin, margin)
    rings = isolated_nest(f"{width:.3f} um", f"{height:.3f} um", well_net=well, substrate_net=substrate, name=name)
    for ring, offset in rings.rings:
        role = ring.name.rsplit("_", 1)[1]
        if role in skip:
            continue
        if role == "iso" and supply is not None:
            ring = IsolationRing(name=ring.name, inner_width=ring.inner_width, inner_height=ring.inner_height,
                                 ring_width=ring.ring_width, net=supply)
        child = ring.layout(layout)
        cell.insert(db.DCellInstArray(child.cell_index(), db.DTrans(origin + offset)))
    return {ring.name.rsplit("_", 1)[1]: (ring, offset) for ring, offset in rings.rings}, rings.inner


def cut(layout, cell, layer_name, x1, y1, x2, y2):
    index = layout.layer(*LAYERS[layer_name])
    region = db.Region(cell.shapes(index)) - db.Region(box(x1, y1, x2, y2))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def slot(layout, cell, layer_name, x1, x2, y):
    """Cut a slot one database unit high across the layer."""
    cut(layout, cell, layer_name, x1, y, x2, y + layout.dbu)


def unlabel(layout, cell, net):
    for name in METALS:
        for datatype in (PIN_DATATYPE, TEXT_DATATYPE):
            shapes = cell.shapes(layout.layer(LAYERS[name][0], datatype))
            for shape in [shape for shape in shapes.each() if shape.is_text() and shape.text_string == net]:
                shapes.erase(shape)


# CASES

def build(case):
    layout = new_layout()
    top = layout.create_cell(case)

    if case in ("pair_bad_left", "pair_bad_right"):
        bad_left = case == "pair_bad_left"
        roles, _ = nest(layout, top, supply="VDDH" if bad_left else None, name="left")
        substrate, offset = roles["sub"]
        shift = db.DVector(substrate.outer.width() + 2.0, 0)
        nest(layout, top, origin=shift, supply=None if bad_left else "VDDH", name="right")
        return layout, top

    well = "VBIAS" if case in ("good_vbias", "wrong_net_vbias") else "VSS"
    supply = {"wrong_net": "VDDH", "wrong_net_vbias": "VDDD"}.get(case)
    substrate = "VBIAS" if case == "substrate_wrong_net" else "VSS"
    margin = MARGIN_CLOSE if case in NBL_EDGE else MARGIN
    skip = {"no_well_ring": ("well",), "no_iso_ring": ("iso",), "no_rings": ("well", "iso", "sub"),
            "no_substrate_ring": ("sub",)}.get(case, ())
    roles, inner = nest(layout, top, well=well, supply=supply, skip=skip, substrate=substrate, margin=margin)
    top.flatten(-1, True)

    # slots across the left side of one ring
    y = inner.center().y
    if case == "ptap_gap":
        ring, offset = roles["well"]
        x = ring.tap_outer.left + offset.x
        slot(layout, top, "Activ", x - 0.1, x + ring.um("ring_width") + 0.1, y)
    elif case == "nwell_gap":
        ring, offset = roles["iso"]
        x = ring.outer.left + offset.x
        slot(layout, top, "NWell", x - 0.1, x + ring.um("ring_width") + 0.1, y)
    elif case == "substrate_gap":
        ring, offset = roles["sub"]
        x = ring.tap_outer.left + offset.x
        slot(layout, top, "Activ", x - 0.1, x + ring.um("ring_width") + 0.1, y)
    elif case == "unlabelled":
        unlabel(layout, top, "VDDD")
    elif case == "well_short":
        for layer_name, grow in (("Activ", 0.07), ("pSD", 0.10), ("Metal1", 0.07), ("Cont", 0.0)):
            top.shapes(layout.layer(*LAYERS[layer_name])).insert(box(0.2 - grow, 0.2 - grow, 0.36 + grow, 0.36 + grow))
        label = db.DText("VBIAS", db.DTrans(db.DVector(0.28, 0.28)))
        top.shapes(layout.layer(LAYERS["Metal1"][0], TEXT_DATATYPE)).insert(label)

    # nBuLay cut back under the p-well
    elif case == "nbl_ring_only":
        ring, offset = roles["iso"]
        opening_box = ring.inner.moved(offset)
        cut(layout, top, "nBuLay", opening_box.left, opening_box.bottom, opening_box.right, opening_box.top)
    elif case == "nbl_hole":
        cut(layout, top, "nBuLay", 5.0, 4.6, 5.5, 5.1)
    elif case in NBL_EDGE:
        device = devices(layout)[0]
        activ = device.dbbox_per_layer(layout.layer(*LAYERS["Activ"]))
        x = margin + activ.left - device.dbbox().left - NBL_EDGE[case]
        outer = roles["sub"][0].outer.moved(roles["sub"][1])
        cut(layout, top, "nBuLay", outer.left, outer.bottom, x, outer.top)
    return layout, top


def write(case, path):
    layout, top = build(case)
    layout.write(str(path))
    return top.name


if __name__ == "__main__":
    if len(sys.argv) != 3 or sys.argv[1] not in CASES:
        sys.exit(f"usage: nest.py {{{','.join(CASES)}}} OUT.gds")
    write(sys.argv[1], sys.argv[2])
