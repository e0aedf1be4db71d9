import argparse
from pathlib import Path

from .cells import CELLS

VIEWS = ("gds", "spice", "cdl", "lef")


def write_views(primitive, root):
    root = Path(root)
    paths = {kind: root / kind for kind in VIEWS}
    for path in paths.values():
        path.mkdir(parents=True, exist_ok=True)
    primitive.write_gds(paths["gds"] / f"{primitive.name}.gds")
    (paths["spice"] / f"{primitive.name}.spice").write_text(primitive.spice())
    (paths["cdl"] / f"{primitive.name}.cdl").write_text(primitive.cdl())
    (paths["lef"] / f"{primitive.name}.lef").write_text(primitive.lef())


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS, SPICE, CDL and LEF views of the pa_core cells")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        write_views(CELLS[name](), args.out)
        print(f"views: {name} written to {args.out}")


if __name__ == "__main__":
    main()
