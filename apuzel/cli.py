# ------------------------------------------------------------------------
# cli.py    command line of apuzel
# ------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from apuzel import design, kit, spec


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


def mixed(args) -> int:
    from apuzel.sim import netlist

    netlist.substitute(Path(args.filter), Path(args.ota), Path(args.out))
    return 0


def tables(args) -> int:
    from apuzel.gmid import build

    selection = args.corner.split(",") if args.corner else None
    build.build(Path(args.out), jobs=args.jobs, selection=selection, kit_name=args.kit)
    return 0


def tables_summary(args) -> int:
    from apuzel.gmid import build

    build.summary(Path(args.out), rst=args.rst)
    return 0


def tables_speed(args) -> int:
    from apuzel.gmid import build

    build.compare(Path(args.out) / "speed")
    return 0


def predict(args) -> int:
    import time

    from apuzel.sizing import model
    from apuzel.layout import floorplan

    start = time.monotonic()
    sized = design.load(args.design)
    specification = spec.load(args.limits)
    tables = model.load_tables([corner.name for corner in specification.corners], Path(args.tables))
    area = floorplan.footprint(sized).area_um2
    prediction = model.predict(sized, specification, tables, area, args.view)
    print(f"predicted figures of {args.design}, {args.view} view; * marks the worst corner of a row")
    print(model.table_text(prediction), end="")
    print(f"predicted in {time.monotonic() - start:.1f} s")
    return 0


def size(args) -> int:
    from apuzel.sizing import hand, model

    if args.method != "hand":
        raise ValueError(f"no sizing method {args.method!r}; the sizer's study is not built yet")
    template = design.load(args.design)
    specification = spec.load(args.limits)
    typical = model.load_tables(["tt"], Path(args.tables))["tt"]
    sized, targets = hand.size(template, specification, typical)
    out = Path(args.out)
    out.write_text(hand.text(sized, targets, args.design))
    design.load(out)
    print(f"wrote {out}: Cs of {targets.cs_units} units, GBW {targets.gbw_hz / 1e6:.1f} MHz, "
          f"slew {targets.slew / 1e6:.1f} V/us, A0 {targets.a0_db:.1f} dB at tt")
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

    step = steps.add_parser("mixed", help="write the filter's netlist with the extracted OTA")
    step.add_argument("--filter", default="build/spice/hpf1.spice")
    step.add_argument("--ota", default="build/extracted/hpf1_ota.spice")
    step.add_argument("--out", default="build/mixed/hpf1.spice")
    step.set_defaults(run=mixed)

    step = steps.add_parser("predict", help="print the model's figures at every corner")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--limits", default=str(spec.LIMITS))
    step.add_argument("--view", default="layout", choices=("layout", "schematic"),
                      help="devices with junctions as drawn, or without as the schematic netlists them")
    step.set_defaults(run=predict)

    step = steps.add_parser("size", help="size the filter and write a design file")
    step.add_argument("--method", required=True, help="hand, today's hand method")
    step.add_argument("--out", default="design/hpf1_hand.yaml")
    step.add_argument("--tables", default="build/gmid")
    step.add_argument("--limits", default=str(spec.LIMITS))
    step.set_defaults(run=size)

    step = steps.add_parser("tables", help="build the device and switch tables of every corner")
    step.add_argument("--out", default="build/gmid")
    step.add_argument("--jobs", type=int, default=None, help="parallel ngspice runs, the cores by default")
    step.add_argument("--corner", default="", help="comma-separated table corners, all by default")
    step.add_argument("--kit", default=kit.KIT_NAME)
    step.set_defaults(run=tables)

    step = steps.add_parser("tables-summary", help="print the worst switch resistance at every corner")
    step.add_argument("--out", default="build/gmid")
    step.add_argument("--rst", action="store_true", help="print the switch table of the table datasheet")
    step.set_defaults(run=tables_summary)

    step = steps.add_parser("tables-speed", help="time one library load against a run per point")
    step.add_argument("--out", default="build/gmid")
    step.set_defaults(run=tables_speed)

    args = parser.parse_args(argv)
    try:
        return args.run(args)
    except (FileNotFoundError, KeyError, ValueError, RuntimeError) as error:
        print(f"apuzel {args.step}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
