"""Deliberate test bug: cuts the cascode gate plate of the last unit of pa_switch off VCAS in a built GDS.

Build step of the cascode_gate_open fault. It edits a copy of the built GDS in place: the Metal1 plate is cut at
the boundary of the last unit, and the Via1 from that unit's plate to the VCAS strap are removed, so the cascode
gates of that unit float and LVS must fail.
"""
import sys

import klayout.db as db

from pa_core.cells import pa_switch
from sg13prims.kit import LAYERS


def main(path):
    switch = pa_switch()
    layout = db.Layout()
    layout.read(path)
    array = layout.cell(f"{switch.name}_array")
    if array is None:
        sys.exit(f"cut_cascode_gate: no {switch.name}_array cell in {path}")
    v = switch.vertical()
    low, high = v["vcas_bar"]
    edge = switch.unit_x(len(switch.pattern) - 1)
    slit = db.DBox(edge - 0.4, low - 0.1, edge + 0.4, high + 0.1).to_itype(layout.dbu)
    right = db.DBox(edge - 0.4, v["vcas_strap"][0] - 0.1, edge + switch.unit_width() + 1.0,
                    v["vcas_strap"][1] + 0.1).to_itype(layout.dbu)
    for name, cut in (("Metal1", slit), ("Via1", right)):
        shapes = array.shapes(layout.layer(*LAYERS[name]))
        before = db.Region(shapes)
        if not before.interacting(db.Region(cut)).count():
            sys.exit(f"cut_cascode_gate: no {name} of the cascode gate where the cut expects it")
        after = before - db.Region(cut) if name == "Metal1" else before.not_interacting(db.Region(cut))
        shapes.clear()
        shapes.insert(after)
    layout.write(path)
    print(f"cut_cascode_gate: cut {slit} from Metal1 and the Via1 over {right} from {array.name}")


if __name__ == "__main__":
    main(sys.argv[1])
