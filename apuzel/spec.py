# ------------------------------------------------------------------------
# spec.py    reader of the specification's limits file
# ------------------------------------------------------------------------

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

LIMITS = Path("signoff/hpf1.limits.toml")


@dataclass(frozen=True)
class Corner:
    name:    str
    process: str
    vdd:     float
    temp:    float
    params:  dict = field(default_factory=dict)


@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    minimum: float | None
    maximum: float | None
    unit:    str
    stretch: bool
    samples: int
    corners: tuple


@dataclass(frozen=True)
class Specification:
    corners: tuple
    rows:    tuple

    def corner(self, name: str) -> Corner:
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise KeyError(f"no corner named {name!r} in the specification")

    def row(self, name: str) -> Row:
        for row in self.rows:
            if row.name == name:
                return row
        raise KeyError(f"no row named {name!r} in the specification")


def _tables(data: dict, key: str, path: Path) -> list:
    entries = data.get(key, [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise ValueError(f"{path}: {key} is no array of tables [[{key}]]")
    return entries


def _number(entry: dict, key: str, owner: str, path: Path) -> float:
    if key not in entry:
        raise ValueError(f"{path}: {owner} gives no {key}")
    value = entry[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{path}: {owner} has {key} {value!r}, which is no number")
    return float(value)


def _name(entry: dict, kind: str, path: Path) -> str:
    name = entry.get("name")
    if not isinstance(name, str) or not name:
        raise ValueError(f"{path}: a {kind} gives no name")
    return name


def _corner(entry: dict, path: Path) -> Corner:
    name = _name(entry, "corner", path)
    owner = f"corner {name!r}"
    if "process" not in entry:
        raise ValueError(f"{path}: {owner} gives no process")
    return Corner(
        name=name,
        process=entry["process"],
        vdd=_number(entry, "vdd", owner, path),
        temp=_number(entry, "temp", owner, path),
        params=dict(entry.get("params", {})),
    )


def _row(entry: dict, names: tuple, path: Path) -> Row:
    name = _name(entry, "row", path)
    owner = f"row {name!r}"
    if "figure" not in entry:
        raise ValueError(f"{path}: {owner} gives no figure")

    # limits
    minimum = _number(entry, "min", owner, path) if "min" in entry else None
    maximum = _number(entry, "max", owner, path) if "max" in entry else None
    if minimum is None and maximum is None:
        raise ValueError(f"{path}: {owner} gives neither min nor max")

    # corners
    corners = tuple(entry.get("corners", names))
    for corner in corners:
        if corner not in names:
            raise ValueError(f"{path}: {owner} names corner {corner!r}, which the file does not hold")

    return Row(
        name=name,
        figure=entry["figure"],
        minimum=minimum,
        maximum=maximum,
        unit=entry.get("unit", ""),
        stretch=bool(entry.get("stretch", False)),
        samples=int(entry.get("samples", 0)),
        corners=corners,
    )


def load(path: Path = LIMITS) -> Specification:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file missing: {path}")

    # parse
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} is no valid TOML: {error}") from error
    except UnicodeDecodeError as error:
        raise ValueError(f"{path} is no text file: {error}") from error

    # corners and rows
    corners = tuple(_corner(entry, path) for entry in _tables(data, "corner", path))
    if not corners:
        raise ValueError(f"{path} names no corner")
    names = tuple(corner.name for corner in corners)
    rows = tuple(_row(entry, names, path) for entry in _tables(data, "spec", path))
    return Specification(corners, rows)
