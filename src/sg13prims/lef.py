from .kit import DBU, LAYERS, METALS
from .primitive import region

CUT_NAMES = ["Via1", "Via2", "Via3", "Via4", "TopVia1", "TopVia2"]


def _um(value):
    return f"{value * DBU:.3f}"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def macro(primitive):
    """LEF macro of a drawn primitive: its pins, and each metal it uses as an obstruction."""
    cell = primitive.layout()
    bbox = cell.bbox()
    if bbox.left != 0 or bbox.bottom != 0:
        raise ValueError(f"{primitive.name}: the cell must start at the origin, not at {bbox.p1}")
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {primitive.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {primitive.name} 0 0 ;",
        "  ORIGIN 0 0 ;",
        f"  SIZE {_um(bbox.width())} BY {_um(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    by_net = {}
    for pin in primitive.pins:
        by_net.setdefault(pin.net, []).append(pin)
    for net in primitive.ports:
        pins = by_net.get(net)
        if not pins:
            raise ValueError(f"{primitive.name}: port {net} has no pin shape")
        lines += [f"  PIN {net}", f"    DIRECTION {pins[0].direction} ;", f"    USE {pins[0].use} ;", "    PORT"]
        for pin in pins:
            lines += [f"      LAYER {pin.layer} ;", f"        {_rect(pin.box)}"]
        lines += ["    END", f"  END {net}"]
    lines.append("  OBS")
    for metal in METALS:
        shapes = region(cell, metal)
        if shapes.is_empty():
            continue
        lines.append(f"    LAYER {metal} ;")
        lines.append(f"      {_rect(shapes.bbox())}")
    lines += ["  END", f"END {primitive.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
