"""Deliberate test bug: cuts the cascode gate bar of the last unit of pa_switch in a built GDS.

Build step of the cascode_gate_open fault. It edits a copy of the built GDS in place, so the cascode
gate of that unit floats and LVS must fail.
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
    low, high = switch.vertical()["vcas_bar"]
    edge = switch.unit_x(len(switch.pattern) - 1)
    cut = db.DBox(edge - 0.4, low - 0.1, edge + 0.4, high + 0.1).to_itype(layout.dbu)
    metal1 = layout.layer(*LAYERS["Metal1"])
    shapes = array.shapes(metal1)
    before = db.Region(shapes)
    if not before.interacting(db.Region(cut)).count():
        sys.exit("cut_cascode_gate: the cascode gate bar is not where the cut expects it")
    after = before - db.Region(cut)
    shapes.clear()
    shapes.insert(after)
    layout.write(path)
    print(f"cut_cascode_gate: cut {cut} from Metal1 of {array.name}")


if __name__ == "__main__":
    main(sys.argv[1])
