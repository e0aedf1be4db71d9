import klayout.db as db

from sg13prims.kit import LAYERS


def remove_via4_over(top, box):
    """Flatten the cell and delete every Via4 cut that touches the box, as a draw that lost one stack would."""
    layout = top.layout()
    top.flatten(True)
    index = layout.find_layer(*LAYERS["Via4"])
    doomed = [shape for shape in top.shapes(index).each() if shape.bbox().touches(box)]
    for shape in doomed:
        top.shapes(index).erase(shape)
    return len(doomed)
