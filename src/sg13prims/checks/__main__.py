import argparse
import sys

from . import current_density, guard, symmetry

CHECKS = {"guard": guard, "symmetry": symmetry, "current_density": current_density}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sg13prims.checks")
    commands = parser.add_subparsers(dest="check", required=True)
    for name, module in CHECKS.items():
        module.add_arguments(commands.add_parser(name, help=module.HELP))
    args = parser.parse_args(argv)
    return CHECKS[args.check].main(args)


if __name__ == "__main__":
    sys.exit(main())
