# ------------------------------------------------------------------------
# raw.py    reader of ngspice binary raw files
# ------------------------------------------------------------------------

from pathlib import Path

import numpy as np

BINARY = b"Binary:\n"


class RawError(ValueError):
    pass


class Plot:
    """One plot: vector names and a table of points by vectors."""

    def __init__(self, names: tuple, values: np.ndarray, index: dict | None = None):
        self.names = tuple(names)
        self.values = values
        self.index = index if index is not None else {name: i for i, name in enumerate(self.names)}

    def __contains__(self, name: str) -> bool:
        return name in self.index

    def __getitem__(self, name: str) -> np.ndarray:
        return self.values[:, self.index[name]]

    def get(self, name: str, default=None):
        return self[name] if name in self else default


def _plot(path: Path, data: bytes, start: int, previous: Plot | None) -> tuple[Plot, int]:
    marker = data.find(BINARY, start)
    if marker < 0:
        raise RawError(f"{path}: plot at byte {start} has no binary section")
    header = data[start:marker].decode("ascii", errors="replace").splitlines()

    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            parts = line.split()
            if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                raise RawError(f"{path}: unreadable variable line {line!r}")
            names.append(parts[1])
            continue
        key, colon, value = line.partition(":")
        if not colon:
            raise RawError(f"{path}: unreadable header line {line!r}")
        if key == "Variables":
            in_variables = True
            continue
        fields[key.strip()] = value.strip()

    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise RawError(f"{path}: header gives no variable or point count") from None
    flags = fields.get("Flags", "").split()
    if "real" in flags:
        width, kind = 1, "<f8"
    elif "complex" in flags:
        width, kind = 2, "<f8"
    else:
        raise RawError(f"{path}: plot is neither real nor complex, flags {fields.get('Flags')!r}")
    if len(names) != count:
        raise RawError(f"{path}: header lists {len(names)} of {count} variables")

    begin = marker + len(BINARY)
    end = begin + 8 * width * count * points
    if end > len(data):
        raise RawError(f"{path}: data cut short, {len(data) - begin} of {end - begin} bytes")
    values = np.frombuffer(data, dtype=kind, count=width * count * points, offset=begin)
    if width == 2:
        values = values.view("<c16")
    values = values.reshape(points, count)
    names = tuple(names)
    if previous is not None and previous.names == names:
        return Plot(previous.names, values, previous.index), end
    return Plot(names, values), end


def read_plots(path: Path) -> list[Plot]:
    """Every plot of a binary raw file, in file order."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"raw file missing: {path}")
    data = path.read_bytes()
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(path, data, position, plots[-1] if plots else None)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: empty")
    return plots


def read(path: Path) -> Plot:
    """The single plot of a binary raw file."""
    plots = read_plots(path)
    if len(plots) != 1:
        raise RawError(f"{path}: {len(plots)} plots where one was expected")
    return plots[0]
