import klayout.db as db

from .kit import DBU, METALS, METAL_RULES, region, units

def _um(value):
    return f"{value * DBU:.3f}"


def _origin(value):
    # a cell that starts at 0,0 keeps the plain ORIGIN 0 0 of the committed views
    return _um(value) if value else "0"


def _rect(box):
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _shape(polygon):
    if polygon.is_box():
        return _rect(polygon.bbox())
    points = " ".join(f"{_um(point.x)} {_um(point.y)}" for point in polygon.each_point_hull())
    return f"POLYGON {points} ;"


def _without_holes(polygon):
    pieces, stack = [], [polygon]
    while stack:
        piece = stack.pop()
        if piece.holes():
            stack.extend(piece.split())
        else:
            pieces.append(piece)
    return pieces


def obstruction(cell, layer_name, pins):
    """Drawn metal of one layer, less the pins of that layer grown by its spacing."""
    rule = METAL_RULES[layer_name]
    space = max(rule["space"], rule["wide_space"])

    # Gaps narrower than one track (a minimum-width line with its spacing on both sides) and openings closed all
    # round cannot take a wire of this layer. Both are filled to keep the macro small.
    close = units(rule["width"] / 2 + space) - 1
    metal = region(cell, layer_name).merged().sized(close).sized(-close).hulls()

    keepout = db.Region([pin.box for pin in pins if pin.layer == layer_name]).sized(units(space))
    shapes = (metal - keepout) & db.Region(cell.bbox())
    return sorted((piece for polygon in shapes.each() for piece in _without_holes(polygon)),
                  key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left))


def macro(primitive):
    """LEF macro of a drawn primitive: its pins, and each metal it uses as an obstruction."""
    cell = primitive.layout()
    bbox = cell.bbox()
    if bbox.empty():
        raise ValueError(f"{primitive.name}: the cell is empty")

    # Shapes stay in the coordinates of the GDS cell, and ORIGIN moves its lower left corner to the placement
    # point, so the GDS and the LEF share one origin and FOREIGN needs no offset.
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {primitive.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {primitive.name} 0 0 ;",
        f"  ORIGIN {_origin(-bbox.left)} {_origin(-bbox.bottom)} ;",
        f"  SIZE {_um(bbox.width())} BY {_um(bbox.height())} ;",
        "  SYMMETRY X Y ;",
    ]
    by_net = {}
    for pin in primitive.pins:
        by_net.setdefault(pin.net, []).append(pin)
    for net in primitive.ports:
        pins = by_net.get(net)
        if not pins:
            hint = "" if primitive.pins else (f"; a {type(primitive).__name__} draws no pins, so place it in a cell "
                                              "that does, as sg13prims.fixtures do")
            raise ValueError(f"{primitive.name}: port {net} has no pin shape{hint}")
        lines += [f"  PIN {net}", f"    DIRECTION {pins[0].direction} ;", f"    USE {pins[0].use} ;", "    PORT"]
        for pin in pins:
            lines += [f"      LAYER {pin.layer} ;", f"        {_rect(pin.box)}"]
        lines += ["    END", f"  END {net}"]

    # OBSTRUCTIONS
    lines.append("  OBS")
    for metal in METALS:
        shapes = obstruction(cell, metal, primitive.pins)
        if not shapes:
            continue
        lines.append(f"    LAYER {metal} ;")
        lines += [f"      {_shape(polygon)}" for polygon in shapes]
    lines += ["  END", f"END {primitive.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)
