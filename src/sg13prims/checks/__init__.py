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


def report(name, run):
    """Print the lines of a check and its verdict, and return its exit code.

    `run` returns the lines and the number of findings among them. A check that cannot run fails.
    """
    try:
        lines, count = run()
    except CheckError as error:
        lines, count = [f"cannot run: {error}"], 1
    except Exception as error:
        lines, count = [f"cannot run: {type(error).__name__}: {error}"], 1
    for line in lines:
        print(f"{name}: {line}")
    if count:
        print(f"{name}: FAIL ({count} findings)")
        return 1
    print(f"{name}: PASS")
    return 0
