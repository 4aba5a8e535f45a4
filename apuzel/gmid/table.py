# ------------------------------------------------------------------------
# table.py    device and switch tables of one corner, and lookup
# ------------------------------------------------------------------------

import json
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from apuzel.gmid import sweep

TABLES    = Path("build/gmid")
FORMAT    = 2
GRID_AXES = ("l", "vsb", "vds", "vgs")


class TableError(ValueError):
    pass


def path_for(corner: str, folder: Path = TABLES) -> Path:
    return Path(folder) / f"{corner}.npz"


# ---------------------------------------------------------------- file
def save(path: Path, meta: dict, grid: sweep.Grid, devices: dict, switches: dict):
    """Write one corner's tables, with the grid and how they were made."""
    arrays = {axis: np.array(getattr(grid, axis)) for axis in GRID_AXES}
    arrays["signal"] = np.array(sweep.SIGNAL)
    for channel, block in devices.items():
        for quantity, array in block.items():
            arrays[f"{channel}.{quantity}"] = array.astype(np.float32)
    for name, array in switches.items():
        arrays[f"switch.{name}"] = array.astype(np.float32)
    arrays["meta"] = np.array(json.dumps(dict(meta, format=FORMAT)))
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, **arrays)
    partial.replace(path)


@dataclass
class Tables:
    path:     Path
    meta:     dict
    grid:     sweep.Grid
    devices:  dict
    signal:   np.ndarray
    switches: dict

    @property
    def corner(self) -> str:
        return self.meta["corner"]

    # ------------------------------------------------------------ grid points
    def point(self, channel: str, l: float, vgs: float, vds: float, vsb: float) -> dict:
        """Stored quantities at one grid point, which must lie on the grid."""
        block = self._block(channel)
        index = (self._on_grid("l", l), self._on_grid("vsb", vsb),
                 self._on_grid("vds", vds), self._on_grid("vgs", vgs))
        return {q: float(block[q][index]) for q in sweep.QUANTITIES}

    # ------------------------------------------------------------ lookup
    def lookup(self, channel: str, l: float, gm_id: float, vds: float, vsb: float) -> dict:
        """Quantities and VGS at a gm/ID, interpolated in L, VDS and VSB."""
        return self._across_lengths(self._at_gm_id, channel, l, gm_id, vds, vsb)

    def at_density(self, channel: str, l: float, density: float, vds: float, vsb: float) -> dict:
        """Quantities and VGS at a drain current per um, interpolated in L, VDS and VSB."""
        return self._across_lengths(self._at_density, channel, l, density, vds, vsb)

    def at_vgs(self, channel: str, l: float, vgs: float, vds: float, vsb: float) -> dict:
        """Quantities at a VGS, interpolated in L, VGS, VDS and VSB."""
        return self._across_lengths(self._at_vgs, channel, l, vgs, vds, vsb)

    def _across_lengths(self, at_length, channel: str, l: float, value: float, vds: float,
                        vsb: float) -> dict:
        block = self._block(channel)
        lower, upper, weight = self._bracket("l", l)
        at_lower = at_length(channel, block, lower, value, vds, vsb)
        if weight == 0.0:
            return at_lower
        at_upper = at_length(channel, block, upper, value, vds, vsb)
        return {q: _mix(at_lower[q], at_upper[q], weight) for q in at_lower}

    def gm_id_range(self, channel: str, l: float, vds: float, vsb: float) -> tuple:
        """Least and greatest gm/ID that a length grid point holds at VDS and VSB."""
        curves = self._curves(self._block(channel), self._on_grid("l", l), vds, vsb)
        ratio, _ = self._branch(curves)
        return float(ratio[0]), float(ratio[-1])

    # ------------------------------------------------------------ switches
    def ron(self, switch: str, flavour: str) -> np.ndarray:
        """Ron times width in Ohm um over the signal range."""
        key = f"{switch}.{flavour}"
        if key not in self.switches:
            raise TableError(f"{self.path}: no switch table {key!r}, only {sorted(self.switches)}")
        return self.switches[key]

    def worst_ron(self, switch: str, flavour: str, low: float, high: float) -> tuple:
        return worst(self.signal, self.ron(switch, flavour), low, high)

    # ------------------------------------------------------------ helpers
    def _block(self, channel: str) -> dict:
        if channel not in self.devices:
            raise TableError(f"{self.path}: no device table {channel!r}, only {sorted(self.devices)}")
        return self.devices[channel]

    def _axis(self, axis: str) -> np.ndarray:
        return np.asarray(getattr(self.grid, axis))

    def _check_range(self, axis: str, value: float):
        values = self._axis(axis)
        if not values[0] - 1e-9 <= value <= values[-1] + 1e-9:
            raise TableError(f"{self.path}: {axis} = {value:g} is outside the table's range "
                             f"{values[0]:g} to {values[-1]:g}")

    def _on_grid(self, axis: str, value: float) -> int:
        self._check_range(axis, value)
        values = self._axis(axis)
        index = int(np.argmin(np.abs(values - value)))
        if abs(values[index] - value) > 1e-9:
            raise TableError(f"{self.path}: {axis} = {value:g} is not a grid point")
        return index

    def _bracket(self, axis: str, value: float) -> tuple:
        self._check_range(axis, value)
        values = self._axis(axis)
        exact = np.flatnonzero(np.abs(values - value) <= 1e-9)
        if exact.size:
            return int(exact[0]), int(exact[0]), 0.0
        upper = int(np.searchsorted(values, value))
        lower = upper - 1
        return lower, upper, float((value - values[lower]) / (values[upper] - values[lower]))

    def _curves(self, block: dict, li: int, vds: float, vsb: float) -> dict:
        """Every quantity against VGS at one length, interpolated in VSB and VDS."""
        b0, b1, tb = self._bracket("vsb", vsb)
        d0, d1, td = self._bracket("vds", vds)
        curves = {}
        for q in sweep.QUANTITIES:
            array = block[q][li]
            near = _mix(array[b0, d0], array[b0, d1], td)
            far = _mix(array[b1, d0], array[b1, d1], td)
            curves[q] = _mix(near, far, tb)
        curves["vgs"] = self._axis("vgs")
        return curves

    @staticmethod
    def _branch(curves: dict) -> tuple:
        """gm/ID in rising order and its VGS indices, from the highest VGS down."""
        # The branch ends where gm/ID stops rising, since some corners hold a
        # kink in moderate inversion where one gm/ID would map to three VGS.
        current = curves["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            ratio = np.where(current > 0, curves["gm"] / current, 0.0)
        stop = len(ratio) - 1
        while stop > 0 and current[stop - 1] > 0 and ratio[stop - 1] > ratio[stop]:
            stop -= 1
        indices = np.arange(len(ratio) - 1, stop - 1, -1)
        return ratio[indices], indices

    def _at_gm_id(self, channel: str, block: dict, li: int, gm_id: float, vds: float,
                  vsb: float) -> dict:
        curves = self._curves(block, li, vds, vsb)
        ratio, indices = self._branch(curves)
        if not ratio[0] - 1e-12 <= gm_id <= ratio[-1] + 1e-12:
            raise TableError(f"{self.path}: gm/ID = {gm_id:g} /V is outside the {channel} table's "
                             f"range {ratio[0]:.4g} to {ratio[-1]:.4g} /V at L = {self.grid.l[li]:g} um, "
                             f"VDS = {vds:g} V, VSB = {vsb:g} V")
        out = {q: float(np.interp(gm_id, ratio, curves[q][indices])) for q in curves}
        out["gm_id"] = float(gm_id)
        return out


    def _at_density(self, channel: str, block: dict, li: int, density: float, vds: float,
                    vsb: float) -> dict:
        curves = self._curves(block, li, vds, vsb)
        current = curves["id"]
        if not np.all(np.diff(current) > 0):
            raise TableError(f"{self.path}: the {channel} current does not rise with VGS at "
                             f"L = {self.grid.l[li]:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        if not current[0] <= density <= current[-1]:
            raise TableError(f"{self.path}: {density * 1e6:g} uA/um is outside the {channel} table's "
                             f"range {current[0] * 1e6:.4g} to {current[-1] * 1e6:.4g} uA/um at "
                             f"L = {self.grid.l[li]:g} um, VDS = {vds:g} V, VSB = {vsb:g} V")
        return {q: float(np.interp(density, current, curves[q])) for q in curves}

    def _at_vgs(self, channel: str, block: dict, li: int, vgs: float, vds: float,
                vsb: float) -> dict:
        self._check_range("vgs", vgs)
        curves = self._curves(block, li, vds, vsb)
        return {q: float(np.interp(vgs, curves["vgs"], curves[q])) for q in curves}


def _mix(a, b, weight: float):
    # A zero weight returns a itself, so that grid points come back exactly.
    return a if weight == 0.0 else a * (1.0 - weight) + b * weight


def worst(signal: np.ndarray, ron_w: np.ndarray, low: float, high: float) -> tuple:
    """Signal level and value of the greatest Ron times width from low to high."""
    signal = np.asarray(signal)
    ron_w = np.asarray(ron_w)
    if signal.shape != ron_w.shape or signal.ndim != 1:
        raise TableError("switch table and signal levels differ in length")
    if not signal[0] - 1e-9 <= low <= high <= signal[-1] + 1e-9:
        raise TableError(f"signal window {low:g} to {high:g} V lies outside the table's "
                         f"{signal[0]:g} to {signal[-1]:g} V or is reversed")
    inside = np.flatnonzero((signal >= low - 1e-9) & (signal <= high + 1e-9))
    if inside.size == 0:
        raise TableError(f"no table level lies from {low:g} to {high:g} V")
    pick = inside[int(np.argmax(ron_w[inside]))]
    return float(signal[pick]), float(ron_w[pick])


# ---------------------------------------------------------------- reading
def load(path: Path) -> Tables:
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table missing: {path}; make tables builds it")
    try:
        with np.load(path, allow_pickle=False) as data:
            arrays = {name: data[name] for name in data.files}
    except (OSError, ValueError, EOFError, zipfile.BadZipFile) as error:
        raise TableError(f"{path}: unreadable table ({error})") from None

    try:
        meta = json.loads(str(arrays["meta"]))
        grid = sweep.Grid(**{axis: tuple(float(v) for v in arrays[axis]) for axis in GRID_AXES})
        signal = arrays["signal"].astype(float)
        devices = {channel: {q: arrays[f"{channel}.{q}"].astype(float) for q in sweep.QUANTITIES}
                   for channel in sweep.CHANNELS}
        switches = {name[len("switch."):]: array.astype(float)
                    for name, array in arrays.items() if name.startswith("switch.")}
    except KeyError as error:
        raise TableError(f"{path}: table holds no entry {error}") from None
    except (json.JSONDecodeError, TypeError, ValueError) as error:
        raise TableError(f"{path}: unreadable table entry ({error})") from None

    if meta.get("format") != FORMAT:
        raise TableError(f"{path}: table format {meta.get('format')!r}, this reader takes {FORMAT}")
    for channel, block in devices.items():
        for q, array in block.items():
            if array.shape != grid.shape:
                raise TableError(f"{path}: {channel}.{q} has shape {array.shape}, the grid {grid.shape}")
            if not np.all(np.isfinite(array)):
                raise TableError(f"{path}: {channel}.{q} holds a value that is not a number")
    expected = {f"{s}.{f}" for s in sweep.SWITCHES for f in sweep.FLAVOURS}
    if set(switches) != expected:
        raise TableError(f"{path}: switch tables {sorted(switches)} where {sorted(expected)} belong")
    for name, array in switches.items():
        if array.shape != signal.shape or not np.all(np.isfinite(array)):
            raise TableError(f"{path}: switch table {name} does not follow the signal levels")
    return Tables(path, meta, grid, devices, signal, switches)


def load_corner(corner: str, folder: Path = TABLES) -> Tables:
    tables = load(path_for(corner, folder))
    if tables.corner != corner:
        raise TableError(f"{tables.path}: holds corner {tables.corner!r}, not {corner!r}")
    return tables
