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


def load(path: Path = LIMITS) -> Specification:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"limits file missing: {path}")
    with open(path, "rb") as handle:
        data = tomllib.load(handle)

    corners = tuple(
        Corner(c["name"], c["process"], float(c["vdd"]), float(c["temp"]), dict(c.get("params", {})))
        for c in data.get("corner", [])
    )
    if not corners:
        raise ValueError(f"{path} names no corner")
    rows = tuple(
        Row(
            name=s["name"],
            figure=s["figure"],
            minimum=s.get("min"),
            maximum=s.get("max"),
            unit=s.get("unit", ""),
            stretch=bool(s.get("stretch", False)),
            samples=int(s.get("samples", 0)),
            corners=tuple(s.get("corners", [c.name for c in corners])),
        )
        for s in data.get("spec", [])
    )
    return Specification(corners, rows)
