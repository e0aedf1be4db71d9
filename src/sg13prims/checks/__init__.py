from pathlib import Path

import klayout.db as db


class CheckError(RuntimeError):
    """A check that cannot run; it never passes."""


def read_top(path, cell_name, option):
    """The layout of a GDS file and its named or single top cell; `option` names the flag that picks a cell."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise CheckError(f"cannot read {path} as a layout: {str(error).splitlines()[0]}")
    if cell_name:
        top = layout.cell(cell_name)
        if top is None:
            raise CheckError(f"no cell {cell_name} in {path}")
        return layout, top
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cells")
    if len(tops) > 1:
        names = ", ".join(sorted(cell.name for cell in tops))
        raise CheckError(f"{path} has {len(tops)} top cells ({names}), name one with {option}")
    return layout, tops[0]
