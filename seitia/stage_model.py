"""seitia stage model"""

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg

GROUND = "0"
SPIRAL_LIMIT_H = 5e-9

# Spiral pi model at 3 nH
SPIRAL_REFERENCE_H = 3e-9
SPIRAL_RS = 8.0
SPIRAL_CS = 20e-15
SPIRAL_COX = 100e-15
SPIRAL_CSI = 2e-15
SPIRAL_RSI = 1e3

# Exact condition
START_HZ = 200e9
STEPS_PER_DECADE = 50
BISECTIONS = 40
BRANCH_JUMP = 0.5
REAL_TOLERANCE = 1e-6
MEETING_TOLERANCE = 1e-6
DOUBLET_GAP = 0.02
COMPANION_SLOPE = -0.5
EIGEN_SCALE = 1e10


class ModelError(RuntimeError):
    """A model result that cannot be trusted or that misses a hard limit."""


class SpiralLimitError(ModelError):
    """A spiral above the largest inductance that the spiral model allows."""


def check_spirals(inductances, limit=SPIRAL_LIMIT_H):
    over = {name: value for name, value in inductances.items() if not value <= limit}
    if over:
        listing = ", ".join(f"{name} {value * 1e9:.2f} nH" for name, value in over.items())
        raise SpiralLimitError(f"spiral above {limit * 1e9:g} nH: {listing}")


# Elements


@dataclass(frozen=True)
class Mos:
    """Small-signal MOS with its source and bulk at AC ground. Capacitances are totals with overlap and junction."""

    name: str
    drain: str
    gate: str
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    rg: float = 0.0
    ids: float = 0.0

    @property
    def cgs(self):
        return self.cgg - self.cgd

    @property
    def cdb(self):
        return self.cdd - self.cgd


@dataclass(frozen=True)
class Resistor:
    """Resistor with the capacitance of each end to its body, which sits at AC ground."""

    name: str
    a: str
    b: str
    r: float
    ca: float = 0.0
    cb: float = 0.0


@dataclass(frozen=True)
class Capacitor:
    name: str
    a: str
    b: str
    c: float


NODE_FIELDS = {Mos: ("drain", "gate"), Resistor: ("a", "b"), Capacitor: ("a", "b")}


def renamed(element, mapping):
    return replace(element, **{name: mapping.get(getattr(element, name), getattr(element, name)) for name in NODE_FIELDS[type(element)]})


def spiral_values(inductance):
    """Element values of the spiral pi model. All scale with l except Rsi, which scales with 1/l."""
    k = inductance / SPIRAL_REFERENCE_H
    return {
        "ls": inductance,
        "rs": SPIRAL_RS * k,
        "cs": SPIRAL_CS * k,
        "coxa": SPIRAL_COX * k,
        "rsia": SPIRAL_RSI / k,
        "csia": SPIRAL_CSI * k,
    }


# Nodal model


class Network:
    """Modified nodal analysis in conductance and capacitance matrices. Node 0 is AC ground."""

    def __init__(self):
        self.index = {}
        self.g_entries = []
        self.c_entries = []

    def node(self, name):
        if name == GROUND:
            return None
        return self.index.setdefault(name, len(self.index))

    def add(self, matrix, row, column, value):
        r, c = self.node(row), self.node(column)
        if r is not None and c is not None:
            (self.g_entries if matrix == "g" else self.c_entries).append((r, c, value))

    def two_terminal(self, matrix, a, b, value):
        self.add(matrix, a, a, value)
        self.add(matrix, b, b, value)
        self.add(matrix, a, b, -value)
        self.add(matrix, b, a, -value)

    def conductance(self, a, b, value):
        self.two_terminal("g", a, b, value)

    def capacitance(self, a, b, value):
        self.two_terminal("c", a, b, value)

    def inductor(self, name, a, b, value):
        branch = self.node(f"{name}#branch")
        for node, sign in ((a, 1.0), (b, -1.0)):
            n = self.node(node)
            if n is not None:
                self.g_entries += [(n, branch, sign), (branch, n, sign)]
        self.c_entries.append((branch, branch, -value))

    def step_response(self, source, sink, interval=0.5e-12, count=8000):
        """Voltage at `sink` after a 1 A step into `source`, by backward Euler, and its settled value."""
        g, c = self.matrices()
        drive = np.zeros(g.shape[0])
        drive[self.index[source]] = 1.0
        factors = scipy.linalg.lu_factor(c / interval + g)
        state = np.zeros(g.shape[0])
        values = np.empty(count)
        for k in range(count):
            state = scipy.linalg.lu_solve(factors, c @ state / interval + drive)
            values[k] = state[self.index[sink]]
        return values, float(np.linalg.solve(g, drive)[self.index[sink]])

    def copy(self):
        network = Network()
        network.index = dict(self.index)
        network.g_entries = list(self.g_entries)
        network.c_entries = list(self.c_entries)
        return network

    def matrices(self):
        size = len(self.index)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for matrix, entries in ((g, self.g_entries), (c, self.c_entries)):
            if entries:
                rows, columns, values = zip(*entries)
                np.add.at(matrix, (np.array(rows), np.array(columns)), np.array(values, dtype=float))
        if not (np.all(np.isfinite(g)) and np.all(np.isfinite(c))):
            raise ModelError("the nodal model holds a value that is not finite")
        return g, c

    def indices(self, names):
        missing = [name for name in names if name not in self.index]
        if missing:
            raise ModelError(f"the nodal model has no node {', '.join(missing)}")
        return [self.index[name] for name in names]

    def solve(self, freq, node):
        """Node voltages for 1 A into `node`, one column per frequency."""
        g, c = self.matrices()
        rhs = np.zeros(len(self.index))
        rhs[self.indices([node])[0]] = 1.0
        return np.array([np.linalg.solve(g + 2j * np.pi * f * c, rhs) for f in np.atleast_1d(freq)]).T

    def transfer(self, freq, source, sink):
        return self.solve(freq, source)[self.indices([sink])[0]]

    def port_admittance(self, ports, freq):
        """Admittance over `ports` with every other node left floating."""
        g, c = self.matrices()
        y = g + 2j * np.pi * freq * c
        outer = self.indices(ports)
        inner = [k for k in range(len(self.index)) if k not in outer]
        reduced = y[np.ix_(outer, outer)]
        if inner:
            reduced = reduced - y[np.ix_(outer, inner)] @ np.linalg.solve(y[np.ix_(inner, inner)], y[np.ix_(inner, outer)])
        return reduced

    def poles(self):
        g, c = self.matrices()
        return _eigenvalues(-g, c)

    def zeros(self, source, sink, inner):
        """Zeros of the forward admittance from `source` to `sink` through the nodes `inner`.

        They are the roots of the determinant with the sink row and the source column kept
        beside the inner nodes, so the inner nodes must touch nothing but source, sink and ground.
        """
        g, c = self.matrices()
        rows = self.indices(list(inner) + [sink])
        columns = self.indices(list(inner) + [source])
        return _eigenvalues(-g[np.ix_(rows, columns)], c[np.ix_(rows, columns)])


def _eigenvalues(a, b):
    """Finite generalized eigenvalues, with b scaled to keep the QZ step balanced."""
    values = scipy.linalg.eigvals(a, b * EIGEN_SCALE)
    return values[np.isfinite(values)] * EIGEN_SCALE


def add_mos(network, mos):
    gate = mos.gate
    if mos.rg > 0:
        gate = f"{mos.name}.gate"
        network.conductance(mos.gate, gate, 1 / mos.rg)
    network.add("c", gate, gate, mos.cgg)
    network.add("c", gate, mos.drain, -mos.cgd)
    network.add("g", mos.drain, gate, mos.gm)
    network.add("c", mos.drain, gate, -mos.cdg)
    network.add("g", mos.drain, mos.drain, mos.gds)
    network.add("c", mos.drain, mos.drain, mos.cdd)


def add_resistor(network, resistor):
    network.conductance(resistor.a, resistor.b, 1 / resistor.r)
    network.capacitance(resistor.a, GROUND, resistor.ca)
    network.capacitance(resistor.b, GROUND, resistor.cb)


def add_capacitor(network, capacitor):
    network.capacitance(capacitor.a, capacitor.b, capacitor.c)


STAMPS = {Mos: add_mos, Resistor: add_resistor, Capacitor: add_capacitor}


def add_element(network, element):
    STAMPS[type(element)](network, element)


def add_spiral(network, name, a, b, inductance, series=True):
    """Stamp the spiral pi model, with or without its series branch."""
    value = spiral_values(inductance)
    if series:
        network.inductor(f"{name}.ls", a, f"{name}.mid", value["ls"])
        network.conductance(f"{name}.mid", b, 1 / value["rs"])
        network.capacitance(a, b, value["cs"])
    for port, inner in ((a, f"{name}.na"), (b, f"{name}.nb")):
        network.capacitance(port, inner, value["coxa"])
        network.conductance(inner, GROUND, 1 / value["rsia"])
        network.capacitance(inner, GROUND, value["csia"])


# Cancellation conditions


def cancellation_inductance(r, ci, co, cf, gm, go):
    """Zero-pole cancellation condition, Ghasemi, chapter 5, equation 5.4."""
    return (r * (ci + co) + r**2 * (ci * go + cf * gm)) / (go + gm)


def largest_real_zero_resistance(gm):
    """Largest feedback resistance at which the stage's feedback zero can still be real.

    At the zero the feedback branch, R in series with the spiral's L shunted by its Cs, equals
    1/Gm, so (R - 1/Gm) L Cs s^2 + L s + (R - 1/Gm) = 0. Its roots are real only while
    R - 1/Gm <= sqrt(L / Cs) / 2, and the spiral model scales Cs with L, so the bound holds for
    every l. Above it the zero is the spiral's self-resonance and meets no real pole.
    """
    return 1 / gm + 0.5 * math.sqrt(SPIRAL_REFERENCE_H / SPIRAL_CS)


def zero_estimate(r, gm, inductance):
    """Left-half-plane feedback zero in rad/s, (R/L)(1 - 1/(Gm R))."""
    return r / inductance * (1 - 1 / (gm * r))


@dataclass(frozen=True)
class Meeting:
    inductance: float
    zero: float
    pole: complex


@dataclass(frozen=True)
class Step:
    inductance: float
    zero: complex
    poles: np.ndarray
    others: np.ndarray


def exact_inductance(network_at, stage, chain, r, gm, ceiling):
    """The l up to `ceiling` at which the stage's feedback zero meets the lowest real pole it reaches.

    network_at(l) is the whole model with the stage's spiral at l. `stage` names the stage's input,
    output and own nodes, and `chain` the model's input and output. The zero starts as the stage's
    left-half-plane zero nearest (R/L)(1 - 1/(Gm R)) at START_HZ and is followed from step to step,
    like the chain's poles. The zero meets a pole when it is real and passes below the magnitude of
    a branch that was real on the step before. A branch that turns complex in the same step still
    counts, because the pole that a zero approaches often joins the remaining pair just before the
    two meet. A pole that another zero of the chain already cancels is passed over, and so is the
    pole that the spiral brings beside its own zero, which falls with it as 1/l. Returns None if
    the zero meets no pole below the ceiling, or if Gm R is at most 1, which leaves no
    left-half-plane zero.
    """
    for name, value in (("ceiling", ceiling), ("R", r), ("Gm", gm)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ModelError(f"the exact condition needs a positive {name}, not {value!r}")
    if gm * r <= 1:
        return None
    source, sink, inner = stage

    def step(inductance, before=None):
        network = network_at(inductance)
        zeros = _upper(network.zeros(source, sink, inner))
        if zeros.size == 0:
            raise ModelError("the stage has no left-half-plane zero")
        if before is None:
            guess = zero_estimate(r, gm, inductance)
            zero = zeros[np.argmin(abs(np.log(abs(zeros) / guess)))]
        else:
            # The feedback zero falls as 1/l, which also picks the falling one where a pair splits
            guess = before.zero * before.inductance / inductance
            zero = zeros[np.argmin(abs(zeros - guess))]
        outer = [n for n in network.index if n not in chain]
        return Step(inductance, zero, _upper(network.poles()), network.zeros(chain[0], chain[1], outer))

    start = zero_estimate(r, gm, 1.0) / (2 * math.pi * START_HZ)
    if start >= ceiling:
        return None
    previous = None
    meetings = []
    for inductance in np.geomspace(start, ceiling, math.ceil(math.log10(ceiling / start) * STEPS_PER_DECADE) + 1):
        current = step(inductance, previous)
        pole = _crossing(previous, current) if previous else None
        meeting = _refine(step, previous, current, pole) if pole is not None else None
        if meeting:
            meetings.append(meeting)
        previous = current

    # Take the lowest real pole that the zero reaches below the ceiling
    return min(meetings, key=lambda m: abs(m.pole)) if meetings else None


def _upper(values):
    """Left-half-plane values with the lower member of each complex pair dropped."""
    return values[(values.real < 0) & (values.imag >= 0)]


def _real(value):
    return abs(value.imag) <= REAL_TOLERANCE * abs(value)


def _follow(pole, poles):
    """The pole of `poles` that continues the branch of `pole`, or None if the branch is lost."""
    if poles.size == 0:
        return None
    nearest = poles[np.argmin(abs(poles - pole))]
    return nearest if abs(nearest - pole) <= BRANCH_JUMP * abs(pole) else None


def _crossing(before, after):
    """The real pole that the zero passes in this step, or None."""
    if not (_real(before.zero) and _real(after.zero)):
        return None
    others = before.others[np.argsort(abs(before.others - before.zero))[1:]]
    for pole in sorted(before.poles, key=abs, reverse=True):
        if not _real(pole) or abs(pole) >= abs(before.zero):
            continue
        if np.any(abs(others - pole) <= DOUBLET_GAP * abs(pole)):
            continue
        branch = _follow(pole, after.poles)
        if branch is None:
            continue
        # Pass over the pole that the spiral itself brings, which falls with the zero as 1/l
        slope = math.log(abs(branch) / abs(pole)) / math.log(after.inductance / before.inductance)
        if slope < COMPANION_SLOPE:
            continue
        if abs(after.zero) <= abs(branch):
            return pole
    return None


def _refine(step, low, high, pole):
    """Halve the step in log l until the zero sits on the branch, or None if the zero jumps instead."""
    for _ in range(BISECTIONS):
        middle = step(math.sqrt(low.inductance * high.inductance), low)
        branch = _follow(pole, middle.poles)
        if not _real(middle.zero) or branch is None:
            return None
        if abs(middle.zero) > abs(branch):
            low, pole = middle, branch
        else:
            high = middle
    if abs(math.log(abs(low.zero) / abs(pole))) > MEETING_TOLERANCE:
        return None
    return Meeting(math.sqrt(low.inductance * high.inductance), float(abs(low.zero)), complex(pole))
