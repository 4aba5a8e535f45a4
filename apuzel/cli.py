# ------------------------------------------------------------------------
# cli.py    command line of apuzel
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from apuzel import design


def schematics(args) -> int:
    from apuzel.schematic import xschem

    xschem.write_views(design.load(args.design), Path(args.xschem), Path(args.spice))
    return 0


def layout(args) -> int:
    from apuzel.layout import ota

    out = Path(args.gds)
    out.mkdir(parents=True, exist_ok=True)
    ota.write(design.load(args.design), out / "hpf1_ota.gds")
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="apuzel")
    parser.add_argument("--design", default=str(design.DESIGN))
    steps = parser.add_subparsers(dest="step", required=True)

    step = steps.add_parser("schematics", help="write xschem views and netlist them")
    step.add_argument("--xschem", default="xschem")
    step.add_argument("--spice", default="build/spice")
    step.set_defaults(run=schematics)

    step = steps.add_parser("layout", help="draw the layouts")
    step.add_argument("--gds", default="build/gds")
    step.set_defaults(run=layout)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (FileNotFoundError, KeyError, ValueError, RuntimeError) as error:
        print(f"apuzel {args.step}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
