# ------------------------------------------------------------------------
# noise_study.py    sampled noise of the filter schematic against Cs
# ------------------------------------------------------------------------

import argparse
import copy
import math
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from apuzel import design as design_file
from apuzel import spec
from apuzel.schematic import xschem
from apuzel.sim import bench, coef, noise

UNITS   = (4, 6, 8, 10, 12, 14)    # Cs units of a half, with Ci and Cr at two and four times
CORNERS = ("tt", "tt_hot")
PITCH   = 1.48                     # unit side plus this, um, between the plates of an array


# ---------------------------------------------------------------- runs
def variant(base: dict, units: int, side: float | None = None) -> dict:
    sized = copy.deepcopy(base)
    capacitors = sized["filter"]["capacitors"]
    capacitors.update(cs=units, ci=2 * units, cr=4 * units)
    if side is not None:
        capacitors["unit"] = {"w": side, "l": side}
    return sized


def netlist_of(design: dict, folder: Path) -> Path:
    netlists = xschem.write_views(design, folder / "xschem", folder / "spice")
    return netlists["hpf1"]


def run(job: tuple) -> tuple:
    units, corner, netlist_path, folder, operating = job
    conditions = bench.for_corner(corner, netlist_path, folder)
    figures = noise.measure(conditions, operating)
    return units, corner, figures, coef.ratios(netlist_path).cs


# ---------------------------------------------------------------- table
def kt_over_c(corner: str, cs: float, count: float) -> float:
    temperature = spec.load(spec.LIMITS).corner(corner).temp + 273.15
    return 1e6 * math.sqrt(count * noise.BOLTZMANN * temperature / cs)


def limit_uv() -> float:
    return spec.load(spec.LIMITS).row("noise").maximum


def needed(points: list, limit: float) -> float:
    """Cs at which the noise crosses the limit, by log-log interpolation of (Cs, uV)."""
    points = sorted(points)
    for (c0, v0), (c1, v1) in zip(points, points[1:]):
        if (v0 - limit) * (v1 - limit) <= 0 and v0 != v1:
            share = math.log(limit / v0) / math.log(v1 / v0)
            return math.exp(math.log(c0) + share * (math.log(c1) - math.log(c0)))
    raise bench.BenchError(f"the noise does not cross {limit:g} uV over the units studied")


def table(results: dict, unit_cap: float, unit_side: float) -> list[str]:
    rows = []
    for units in sorted(results):
        cells = results[units]
        cs = cells["cs"]
        hot = cells["tt_hot"]
        rows.append([f"{units}", f"{1e12 * cs:.2f}", f"{cells['tt']['total_uv']:.1f}",
                     f"{hot['total_uv']:.1f}", f"{kt_over_c('tt_hot', cs, 4):.1f}",
                     f"{kt_over_c('tt_hot', cs, 5):.1f}", f"{hot['switch_kt']:.1f}",
                     f"{hot['ota_kt']:.1f}", f"{hot['density_nv']:.1f}"])
    header = ["Cs units", "Cs (pF)", "tt (uV)", "tt_hot (uV)", "4kT/Cs, tt_hot (uV)",
              "5kT/Cs, tt_hot (uV)", "switches, tt_hot (kT/Cs)", "OTA, tt_hot (kT/Cs)",
              "density at Fs/2, tt_hot (nV/rtHz)"]
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]

    limit = limit_uv()
    try:
        cs = needed([(results[u]["cs"], results[u]["tt_hot"]["total_uv"]) for u in results], limit)
    except bench.BenchError as error:
        return lines + ["", str(error)]
    units = math.ceil(cs / unit_cap)
    pitch = (unit_side + PITCH) ** 2
    lines += [
        "",
        f"Cs for {limit:g} uV at tt_hot: {1e12 * cs:.2f} pF, {cs / unit_cap:.2f} units, "
        f"{units} whole units of {unit_side:g} um",
        f"MIM of both halves at {units} units: {14 * units} units, "
        f"{14 * units * unit_side ** 2:.0f} um2 of plates, {14 * units * pitch:.0f} um2 at the array pitch",
    ]
    return lines


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="noise_study")
    parser.add_argument("--design", default=str(design_file.DESIGN))
    parser.add_argument("--out", default="build/noise_study")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    parser.add_argument("--units", default=",".join(str(units) for units in UNITS),
                        help="Cs units of a half, comma-separated")
    parser.add_argument("--unit", type=float, help="side of the unit plate in um, the design's by default")
    args = parser.parse_args(argv)

    base = design_file.load(Path(args.design))
    operating = bench.operating(base)
    out = Path(args.out)
    jobs = []
    for units in (int(word) for word in args.units.split(",")):
        folder = out / f"cs{units}"
        path = netlist_of(variant(base, units, args.unit), folder)
        jobs += [(units, corner, path, folder / corner, operating) for corner in CORNERS]

    results = {}
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        for units, corner, figures, cs in pool.map(run, jobs):
            results.setdefault(units, {"cs": cs})[corner] = figures
            print(f"* {units} units at {corner}: " + ", ".join(f"{key} = {value:.4g}" for key, value in figures.items()))

    unit = variant(base, 1, args.unit)["filter"]["capacitors"]["unit"]
    unit_cap = coef.MIM_DENSITY * (unit["w"] + coef.MIM_GROW) * (unit["l"] + coef.MIM_GROW)
    print("\n".join(table(results, unit_cap, unit["w"])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
