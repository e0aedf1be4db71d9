import argparse

from .cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the GDS, SPICE, CDL and LEF views of the pa_core cells")
    parser.add_argument("--out", default="build")
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    args = parser.parse_args(argv)
    for name in args.cells:
        if name not in CELLS:
            parser.error(f"unknown cell {name}")
        CELLS[name]().write_views(args.out)
        print(f"views: {name} written to {args.out}")


if __name__ == "__main__":
    main()
