# ------------------------------------------------------------------------
# prediction.py    model's gm, GBW and slew against the benches
# ------------------------------------------------------------------------

import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from apuzel import design as design_file
from apuzel import filter as filter_cell
from apuzel import ota, spec
from apuzel.schematic import xschem
from apuzel.sim import bench, loop, netlist, step
from apuzel.sizing import model

TOLERANCE = 0.20
DEVICES   = Path("benches/ota_devices.sp")
FIGURE    = re.compile(r"([a-z][a-z0-9_]*) = (\S+)")

# figure of the model: bench, its figure, and whether a lower value is the worse
COMPARED = {
    "gm_ms":     ("ota_devices", "gm_input_ms", True),
    "gbw_mhz":   ("loop",        "gbw_mhz",     True),
    "slew_v_us": ("step",        "slew_v_us",   True),
}

# Figures that the same runs give and that the model also predicts, reported
# beside the compared ones but not held to the tolerance
REPORTED = {
    "a0_db":     ("loop", "a0_db"),
    "ugf1_mhz":  ("loop", "ugf1_mhz"),
    "ugf2_mhz":  ("loop", "ugf2_mhz"),
    "pm1_deg":   ("loop", "pm1_deg"),
    "pm2_deg":   ("loop", "pm2_deg"),
    "supply_ua": ("step", "supply_ua"),
}


class ComparisonError(RuntimeError):
    pass


# ---------------------------------------------------------------- figures
@dataclass(frozen=True)
class Comparison:
    design:    str
    corner:    str
    figure:    str
    predicted: float
    simulated: float

    @property
    def error(self) -> float:
        return (self.predicted - self.simulated) / abs(self.simulated)

    @property
    def held(self) -> bool:
        return self.figure in COMPARED

    def within(self, tolerance: float = TOLERANCE) -> bool:
        return abs(self.error) <= tolerance


def compared(design: str, corner: str, figure: str, predicted: float, simulated: float) -> Comparison:
    for name, value in (("predicted", predicted), ("simulated", simulated)):
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ComparisonError(f"{design} at {corner}: {name} {figure} is {value!r}, no number")
    if simulated == 0:
        raise ComparisonError(f"{design} at {corner}: simulated {figure} is zero")
    return Comparison(design, corner, figure, float(predicted), float(simulated))


def worst(values: dict, lower_is_worse: bool) -> str:
    """The corner of the least value, or of the greatest."""
    if not values:
        raise ComparisonError("no corner to pick the worst of")
    for corner, value in values.items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ComparisonError(f"corner {corner!r} has {value!r}, no number")
    pick = min if lower_is_worse else max
    return pick(values, key=values.get)


def corners(prediction: model.Prediction, typical: str = "tt") -> list:
    """tt and the predicted worst corner of each compared figure, each once."""
    chosen = [typical]
    for figure, (_, _, lower) in COMPARED.items():
        corner = worst(prediction.figure(figure), lower)
        if corner not in chosen:
            chosen.append(corner)
    return chosen


def read_figures(log: str) -> dict:
    values = {}
    for line in log.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise ComparisonError(f"bench line {line.strip()!r} holds no number") from None
    return values


# ---------------------------------------------------------------- runs
def _deck_value(text: str, name: str) -> float:
    found = re.search(rf"^\.param {name}\s*=\s*(\S+)", text, re.M)
    if not found:
        raise ComparisonError(f"{DEVICES} states no {name}")
    return float(found.group(1))


def devices_run(sized: dict, corner: spec.Corner, netlist_path: Path, folder: Path) -> dict:
    """benches/ota_devices.sp on the OTA's schematic at one corner."""
    text = DEVICES.read_text()
    section = filter_cell._section(sized)
    for name, value in (("iref_ua", ota.positive(sized["ota"], "ibias_ua", "OTA section")),
                        ("vcm", ota.positive(section, "vcm", "filter section")),
                        ("vcmi", ota.positive(section, "vcmi", "filter section"))):
        if abs(_deck_value(text, name) - value) > 1e-9:
            raise ComparisonError(f"{DEVICES} runs at {name} = {_deck_value(text, name):g}, the "
                                  f"design at {value:g}")
    log = bench.deck_run(DEVICES, netlist_path, corner, folder)
    figures = read_figures(log)
    if "gm_input_ms" not in figures:
        raise ComparisonError(f"{DEVICES} printed no gm_input_ms at {corner.name}")
    return figures


def simulate(sized: dict, corner: spec.Corner, views: dict, folder: Path, limits: Path) -> dict:
    """The OTA's devices, the loop bench and the step bench's slew at one corner."""
    folder = Path(folder)
    operating = bench.operating(sized)
    results = {"ota_devices": devices_run(sized, corner, views[ota.CELL], folder / "devices")}
    conditions = bench.for_corner(corner.name, views[filter_cell.CELL], folder / "loop", limits)
    results["loop"] = loop.measure(conditions, operating)
    conditions = bench.for_corner(corner.name, views[filter_cell.CELL], folder / "step", limits)
    results["step"] = step.measure(conditions, operating, transfers=False)
    return results


def run(design_path: Path, folder: Path, tables: Path = Path("build/gmid"),
        limits: Path = spec.LIMITS, jobs: int = 1) -> list:
    """Every comparison of one design at tt and its predicted worst corners."""
    design_path = Path(design_path)
    folder = Path(folder)
    sized = design_file.load(design_path)
    specification = spec.load(limits)
    loaded = model.load_tables([corner.name for corner in specification.corners], tables)
    prediction = model.predict(sized, specification, loaded, 0.0, view="schematic")
    chosen = corners(prediction)

    views = xschem.write_views(sized, folder / "xschem", folder / "spice")

    def one(name: str) -> dict:
        try:
            return simulate(sized, specification.corner(name), views, folder / name, limits)
        except (bench.BenchError, netlist.NetlistError, OSError) as error:
            raise ComparisonError(f"{design_path} at {name}: {error}") from None

    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = dict(zip(chosen, pool.map(one, chosen)))

    comparisons = []
    for name in chosen:
        figures = prediction.corners[name]
        for figure, (bench_name, printed, _) in COMPARED.items():
            comparisons.append(compared(design_path.name, name, figure, getattr(figures, figure),
                                        _figure(runs[name], bench_name, printed, name)))
        for figure, (bench_name, printed) in REPORTED.items():
            comparisons.append(compared(design_path.name, name, figure, getattr(figures, figure),
                                        _figure(runs[name], bench_name, printed, name)))
    return comparisons


def _figure(results: dict, bench_name: str, printed: str, corner: str) -> float:
    if printed not in results.get(bench_name, {}):
        raise ComparisonError(f"the {bench_name} bench gave no {printed} at {corner}")
    return results[bench_name][printed]


# ---------------------------------------------------------------- report
def misses(comparisons: list, tolerance: float = TOLERANCE) -> list:
    return [c for c in comparisons if c.held and not c.within(tolerance)]


def report(comparisons: list, tolerance: float = TOLERANCE) -> str:
    lines = [f"{'design':<16} {'corner':<8} {'figure':<10} {'predicted':>10} {'simulated':>10} "
             f"{'error':>8}"]
    for c in comparisons:
        mark = "" if not c.held else ("  within" if c.within(tolerance) else "  MISS")
        lines.append(f"{c.design:<16} {c.corner:<8} {c.figure:<10} {c.predicted:>10.4g} "
                     f"{c.simulated:>10.4g} {100 * c.error:>+7.1f}%{mark}")
    missed = misses(comparisons, tolerance)
    held = [c for c in comparisons if c.held]
    lines.append(f"prediction: {len(held) - len(missed)} of {len(held)} within "
                 f"{100 * tolerance:.0f} %: {'PASS' if not missed else 'FAIL'}")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m apuzel.checks.prediction")
    parser.add_argument("designs", nargs="+")
    parser.add_argument("--folder", default="build/prediction")
    parser.add_argument("--tables", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=1, help="corners simulated at once")
    args = parser.parse_args(argv)
    comparisons = []
    try:
        for path in args.designs:
            folder = Path(args.folder) / Path(path).stem
            comparisons += run(Path(path), folder, Path(args.tables), jobs=args.jobs)
    except (ComparisonError, FileNotFoundError, KeyError, ValueError, RuntimeError) as error:
        print(f"prediction: {error}", file=sys.stderr)
        return 1
    print(report(comparisons), end="")
    return 1 if misses(comparisons) else 0


if __name__ == "__main__":
    sys.exit(main())
