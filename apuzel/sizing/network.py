# ------------------------------------------------------------------------
# network.py    half circuit of hpf1 in each phase
# ------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
import scipy.linalg

# ---------------------------------------------------------------- nodes
# Differential half circuit: every node is half the differential voltage,
# and vcm, vcmi, the references, the tail and cmc are signal ground. The
# OTA is a transconductance with one pole at the folding node, whose output
# current g is a state of its own.
NODES = ("out", "load", "sum", "top", "csb", "crb", "plate_a", "plate_b", "g")


class NetworkError(ValueError):
    pass


@dataclass(frozen=True)
class Ota:
    gm:      float      # pair transconductance, one side
    fold:    float      # share of the pair's current that reaches the output at DC
    tau:     float      # folding-node time constant
    gout:    float      # output conductance
    cout:    float      # drain capacitance on the output
    csum:    float      # pair's gate capacitance on the summing node
    slew:    float      # largest output current of one side, the branch current
    white:   float      # input-referred white noise density, differential, V2/Hz
    flicker: float      # input-referred flicker density at the tables' noise frequency

    @property
    def a0(self) -> float:
        return self.gm * self.fold / self.gout


@dataclass(frozen=True)
class Elements:
    """Capacitances and switch conductances of one half, F and S."""
    cs:           float
    ci:           float
    cr:           float
    cload:        float
    rload:        float
    sense:        float    # CMFB sense plate, output to cmc
    refresh:      float    # CMFB refresh plate
    vcmi_on:      float    # plate switch to vcmi
    sum_on:       float    # plate switch to the summing node
    input_on:     float
    reference_on: float
    cross_on:     float
    common_on:    float
    refresh_a:    float    # CMFB switch of the refresh plate's output side
    refresh_b:    float    # CMFB switch of its cmc side
    junction:     dict     # phase to the switches' capacitance on each node


# ---------------------------------------------------------------- circuit
class Circuit:
    def __init__(self):
        size = len(NODES)
        self.index = {name: i for i, name in enumerate(NODES)}
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.sources = {}

    def _stamp(self, matrix, a: str, b: str | None, value: float, invert: bool = False):
        i = self.index[a]
        matrix[i, i] += value
        if b is None:
            return
        j = self.index[b]
        sign = 1.0 if invert else -1.0
        matrix[j, j] += value
        matrix[i, j] += sign * value
        matrix[j, i] += sign * value

    def conductance(self, a: str, b: str | None, value: float, invert: bool = False):
        """b None is ground. invert joins a to the negative of b, the crossing of the halves."""
        self._stamp(self.g, a, b, value, invert)

    def capacitor(self, a: str, b: str | None, value: float):
        self._stamp(self.c, a, b, value)

    def source(self, node: str, name: str, conductance: float):
        """A switch from node to a signal source, which the transient drives."""
        self.conductance(node, None, conductance)
        self.sources[name] = (self.index[node], conductance)


def build(ota: Ota, parts: Elements, phase: int) -> Circuit:
    circuit = Circuit()
    junction = parts.junction[phase]

    # OTA: tau dg/dt = -g - gm fold v(sum), and g flows into the output
    g = circuit.index["g"]
    circuit.c[g, g] = ota.tau
    circuit.g[g, g] = 1.0
    circuit.g[g, circuit.index["sum"]] = ota.gm * ota.fold
    circuit.g[circuit.index["out"], g] = -1.0

    # output node
    circuit.conductance("out", None, ota.gout)
    circuit.capacitor("out", None, ota.cout + parts.sense + junction["out"])
    circuit.conductance("out", "load", 1 / parts.rload)
    circuit.capacitor("load", None, parts.cload)
    circuit.capacitor("out", "sum", parts.ci)
    circuit.capacitor("sum", None, ota.csum + junction["sum"])

    # capacitors of the half and the switches' own capacitance
    circuit.capacitor("top", "csb", parts.cs)
    circuit.capacitor("top", "crb", parts.cr)
    for node in ("top", "csb", "crb", "plate_a", "plate_b"):
        circuit.capacitor(node, None, junction[node])
    circuit.capacitor("plate_a", "plate_b", parts.refresh)

    if phase == 1:
        # Cr of the other half samples this output, so its plates carry the
        # negative of this half's.
        circuit.conductance("top", None, parts.vcmi_on)
        circuit.source("csb", "input", parts.input_on)
        circuit.conductance("out", "crb", parts.cross_on, invert=True)
        circuit.conductance("plate_a", None, parts.refresh_a)
        circuit.conductance("plate_b", None, parts.refresh_b)
    elif phase == 2:
        circuit.conductance("sum", "top", parts.sum_on)
        circuit.source("csb", "reference", parts.reference_on)
        circuit.conductance("crb", None, parts.common_on)
        circuit.conductance("out", "plate_a", parts.refresh_a)
        circuit.conductance("plate_b", None, parts.refresh_b)
    else:
        raise NetworkError(f"no phase {phase!r}")
    return circuit


# ---------------------------------------------------------------- small signal
def _solve(circuit: Circuit, frequency: np.ndarray, rhs: np.ndarray, open_loop: bool) -> np.ndarray:
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    g = circuit.g.copy()
    if open_loop:
        g[circuit.index["out"], circuit.index["g"]] = 0.0
    matrices = g[None, :, :] + 1j * omega[:, None, None] * circuit.c[None, :, :]
    vectors = np.broadcast_to(rhs.astype(complex), (len(omega), len(rhs)))[..., None]
    return np.linalg.solve(matrices, vectors)[..., 0]


def loop_gain(circuit: Circuit, frequency: np.ndarray) -> tuple:
    """Return ratio of the OTA's output current, and the OTA's own gain out over sum."""
    rhs = np.zeros(len(NODES))
    rhs[circuit.index["out"]] = 1.0
    v = _solve(circuit, frequency, rhs, open_loop=True)
    returned = -v[:, circuit.index["g"]]
    feedback = v[:, circuit.index["sum"]] / v[:, circuit.index["out"]]
    return returned, returned / feedback


def noise_transfer(circuit: Circuit, frequency: np.ndarray, ota: Ota) -> np.ndarray:
    """Node voltages for a unit source in series with the OTA input, closed loop."""
    rhs = np.zeros(len(NODES))
    rhs[circuit.index["g"]] = -ota.gm * ota.fold
    return _solve(circuit, frequency, rhs, open_loop=False)


def unity(frequency: np.ndarray, gain: np.ndarray, what: str) -> tuple:
    """First falling unity crossing, its frequency and the margin of the phase there."""
    magnitude = np.abs(gain)
    if not magnitude[0] > 1:
        raise NetworkError(f"{what}: gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz, no crossing")
    below = np.flatnonzero(magnitude < 1)
    if below.size == 0:
        raise NetworkError(f"{what}: gain stays above unity up to {frequency[-1]:.3g} Hz")
    k = int(below[0])
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(magnitude[k - 1]), np.log(magnitude[k])
    weight = y0 / (y0 - y1)
    crossing = float(np.exp(x0 + weight * (x1 - x0)))
    phase = np.unwrap(np.angle(gain))
    at = phase[k - 1] + weight * (phase[k] - phase[k - 1])
    return crossing, float(180 + np.degrees(at))


# ---------------------------------------------------------------- transient
@dataclass(frozen=True)
class Stepper:
    """Exact propagation of one phase over a fixed step, linear and clipped."""
    circuit: Circuit
    step:    float
    limit:   float
    linear:  tuple
    high:    tuple
    low:     tuple

    def advance(self, state: np.ndarray, sources: dict, count: int) -> np.ndarray:
        """State after count steps, the sources held at their levels."""
        g = self.circuit.index["g"]
        drive = np.zeros(len(NODES))
        for name, level in sources.items():
            index, conductance = self.circuit.sources[name]
            drive[index] += conductance * level
        inputs = {mode: (phi, gamma @ (drive + extra)) for mode, (phi, gamma, extra)
                  in (("linear", self.linear), ("high", self.high), ("low", self.low))}
        x = state.copy()
        for _ in range(count):
            if x[g] > self.limit:
                phi, offset = inputs["high"]
            elif x[g] < -self.limit:
                phi, offset = inputs["low"]
            else:
                phi, offset = inputs["linear"]
            x = phi @ x + offset
        return x


def _propagators(g: np.ndarray, c: np.ndarray, step: float) -> tuple:
    try:
        inverse = np.linalg.inv(c)
    except np.linalg.LinAlgError:
        raise NetworkError("a node of the half circuit holds no capacitance") from None
    # The summing node's island has no conductance to ground, so A is singular
    # and the input's integral comes from the exponential of the augmented matrix.
    size = len(g)
    augmented = np.zeros((2 * size, 2 * size))
    augmented[:size, :size] = -inverse @ g
    augmented[:size, size:] = inverse
    exponential = scipy.linalg.expm(augmented * step)
    return exponential[:size, :size], exponential[:size, size:]


def stepper(circuit: Circuit, step: float, limit: float) -> Stepper:
    out, g = circuit.index["out"], circuit.index["g"]
    linear = _propagators(circuit.g, circuit.c, step) + (np.zeros(len(NODES)),)

    # Clipped, the output takes the branch current and the state g runs on.
    clipped = circuit.g.copy()
    clipped[out, g] = 0.0
    phi, gamma = _propagators(clipped, circuit.c, step)
    high, low = np.zeros(len(NODES)), np.zeros(len(NODES))
    high[out], low[out] = limit, -limit
    return Stepper(circuit, step, limit, linear, (phi, gamma, high), (phi, gamma, low))
