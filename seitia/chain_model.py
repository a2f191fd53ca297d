"""seitia chain model"""

import argparse
import itertools
import math
import pathlib
import shutil
import sys
import tempfile
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg
import scipy.optimize

from seitia import measure
from seitia.corners import read_corners
from seitia.opread import SimulationError, model_lines, read_figures, read_subckts, run_deck, spice_number

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"
BUILD = ROOT / "build"
REPORT_COMMAND = "python3 -m seitia.chain_model --report doc/inductors.md"

# Bench and limits
PHOTODIODE_F = 150e-15
LOAD_F = 40e-15
SPIRAL_LIMIT_H = 5e-9
DAMPING_TARGET = 0.65
BANDWIDTH_TARGET_HZ = 4.4e9
PEAKING_LIMIT_DB = 2.0

# Sweep and checks
SWEEP_START_HZ = 1e7
SWEEP_STOP_HZ = 5e10
SWEEP_PER_DECADE = 50
PROBE_HZ = 1e9
PROBE_TOLERANCE = 0.02
COMPARE_TOP_HZ = 10e9
MODEL_TOLERANCE_DB = 0.2
FIT_TARGET = 1e-4
FIT_LIMIT = 1e-2

# Derivation and search
CANCELLATION_SEARCH_H = 100e-9
FLATNESS_STEP = 0.01
FLATNESS_STEPS = 99
MODE_SCALE = 1e10
SEARCH_SCALE_LOW = 0.02
SEARCH_SCALE_HIGH = 2.0
SEARCH_POINTS = 11
SEARCH_STEPS = 200

# Spiral pi model at 3 nH
SPIRAL_REFERENCE_H = 3e-9
SPIRAL_RS = 8.0
SPIRAL_CS = 20e-15
SPIRAL_COX = 100e-15
SPIRAL_CSI = 2e-15
SPIRAL_RSI = 1e3

PROBE_PORTS = ("in", "out", "fb")
DEVICE_FIGURES = ("ids", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd", "rg", "vgs", "vds")
SPIRAL_ELEMENTS = (
    ("ls", "l", "inductance"),
    ("rs", "r", "resistance"),
    ("cs", "c", "capacitance"),
    ("coxa", "c", "capacitance"),
    ("rsia", "r", "resistance"),
    ("csia", "c", "capacitance"),
)


class ModelError(RuntimeError):
    """A chain model result that cannot be trusted or that misses a hard limit."""


class SpiralLimitError(ModelError):
    """A spiral above the largest inductance that the spiral model allows."""


def check_spirals(inductances, limit=SPIRAL_LIMIT_H):
    """Raise SpiralLimitError if any of the named inductances exceeds the limit."""
    over = {name: value for name, value in inductances.items() if not value <= limit}
    if over:
        listing = ", ".join(f"{name} {value * 1e9:.2f} nH" for name, value in over.items())
        raise SpiralLimitError(f"spiral above {limit * 1e9:g} nH: {listing}")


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


# Read the circuit files


@dataclass(frozen=True)
class StagePlace:
    """One stage of the chain, with its nodes in the chain's own port names."""

    name: str
    input: str
    output: str
    feedback: str
    params: str


@dataclass(frozen=True)
class Topology:
    ports: tuple
    stages: tuple
    wires: tuple
    device: str
    load: str
    feedback: tuple
    spirals: tuple

    @property
    def input(self):
        return self.stages[0].input

    @property
    def output(self):
        return self.stages[-1].output


def read_topology(circuits=CIRCUITS):
    """The main chain as the netlists in `circuits` describe it."""
    chain = read_subckts(circuits / "seitia_chain.sp")["seitia_chain"]
    stage = read_subckts(circuits / "seitia_stage.sp")["seitia_stage"]

    # Sort the chain into stages and wire loads
    stages, wires = {}, []
    for instance in chain.instances:
        if instance.model == "seitia_stage":
            nodes = dict(zip(stage.ports, instance.nodes))
            params = " ".join(f"{key}={value}" for key, value in instance.params.items())
            stages[nodes["in"]] = StagePlace(instance.name, nodes["in"], nodes["out"], nodes["fb"], params)
        elif instance.model == "cparasitic":
            wires.append((instance.name, instance.nodes[0]))
        else:
            raise ModelError(f"the chain model does not know {instance.name} ({instance.model}) in seitia_chain")

    # Follow the cascade from the chain input
    ordered = []
    node = chain.ports[0]
    while node in stages:
        ordered.append(stages.pop(node))
        node = ordered[-1].output
    if len(ordered) != 3 or stages:
        raise ModelError("seitia_chain is not a cascade of three stages from its first port")

    # Name the gain device and the resistors of a stage
    devices = [i for i in stage.instances if i.model == "sg13_lv_nmos"]
    resistors = [i for i in stage.instances if i.model in ("rsil", "rppd", "rhigh")]
    load = [r for r in resistors if "vdd" in r.nodes[:2]]
    feedback = [r for r in resistors if "vdd" not in r.nodes[:2]]
    if len(devices) != 1 or len(load) != 1 or not feedback:
        raise ModelError("seitia_stage needs one sg13_lv_nmos, one load resistor to vdd and a feedback resistor")

    return Topology(
        ports=tuple(chain.ports),
        stages=tuple(ordered),
        wires=tuple(wires),
        device=devices[0].name,
        load=load[0].name,
        feedback=tuple(r.name for r in feedback),
        spirals=read_spirals(circuits, chain, ordered),
    )


def read_spirals(circuits, chain, stages):
    """Spiral (instance, l, port a, port b) of each main stage, ports in chain port names."""
    core = read_subckts(circuits / "seitia_core.sp")["seitia_core"]

    # Find the level of seitia.sp that holds the core and the spirals
    top = core_instance = None
    for subckt in read_subckts(circuits / "seitia.sp").values():
        for instance in subckt.instances:
            if instance.model == "seitia_core":
                top, core_instance = subckt, instance
    if top is None:
        raise ModelError("no subcircuit in seitia.sp holds seitia_core")
    top_to_core = dict(zip(core_instance.nodes, core.ports))

    # Take the chain that the photodiode input inp feeds
    main = None
    for instance in core.instances:
        if instance.model == "seitia_chain" and top_to_core.get("inp") == instance.nodes[0]:
            main = dict(zip(instance.nodes, chain.ports))
    if main is None:
        raise ModelError("no chain in seitia_core is fed from inp")

    # Match each main spiral to the stage whose fb node and input it joins
    found = {}
    for instance in top.instances:
        if instance.model != "seitia_spiral":
            continue
        ports = [main.get(top_to_core.get(node)) for node in instance.nodes[:2]]
        if None in ports:
            continue
        if "l" not in instance.params:
            raise ModelError(f"{instance.name} has no l")
        for index, stage in enumerate(stages):
            if set(ports) == {stage.feedback, stage.input}:
                if index in found:
                    raise ModelError(f"stage {index + 1} has two main spirals")
                found[index] = (instance.name, spice_number(instance.params["l"]), ports[0], ports[1])
    if sorted(found) != list(range(len(stages))):
        raise ModelError("every main stage needs one spiral from its fb node to its input")
    return tuple(found[k] for k in range(len(stages)))


def used_inductances(topology):
    return [inductance for _, inductance, _, _ in topology.spirals]


# Write the ngspice deck


def deck_text(topology, corner, circuits=CIRCUITS):
    """Chain, spirals and stage probes at one corner."""
    lines = [
        f"* seitia chain model, corner {corner.name}",
        model_lines(corner),
        f".include {circuits / 'seitia_chain.sp'}",
        f".include {circuits / 'seitia_spiral.sp'}",
        ".options reltol=1e-4 method=gear",
        "",
        "* supply, photodiode and load",
        "Vdd vdd 0 {vdd}",
        f"Iin 0 {topology.input} dc 0 ac 1",
        f"Cpd {topology.input} 0 {PHOTODIODE_F:g}",
        f"Cload {topology.output} 0 {LOAD_F:g}",
        "",
        "* main chain with the spirals of the top level",
        "Xchain " + " ".join("0" if port == "vss" else port for port in topology.ports) + " seitia_chain",
    ]
    for name, inductance, a, b in topology.spirals:
        lines.append(f"{name} {a} {b} 0 seitia_spiral l={inductance:.6g}")

    # Copy each stage once per driven port. The copies start at 0 V and are moved to the
    # chain's node voltages after the first operating point.
    lines += ["", "* stage probes"]
    for k, stage in enumerate(topology.stages, 1):
        for drive in PROBE_PORTS:
            probe = f"p{k}{drive}"
            lines.append(f"X{probe} {probe}_in {probe}_out {probe}_fb vdd 0 seitia_stage {stage.params}")
            for port in PROBE_PORTS:
                ac = " ac 1" if port == drive else ""
                lines.append(f"V{probe}_{port} {probe}_{port} 0 dc 0{ac}")

    lines += ["", ".control", "set num_threads=1", "op"]
    lines += _echo(chain_figures(topology))
    for k, stage in enumerate(topology.stages, 1):
        for drive in PROBE_PORTS:
            for port, node in zip(PROBE_PORTS, (stage.input, stage.output, stage.feedback)):
                lines.append(f"alter vp{k}{drive}_{port} dc = $&v_{node}")
    lines.append("op")
    lines += _echo(probe_figures(topology))
    lines.append(f"ac dec {SWEEP_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}")
    lines.append(f"wrdata chain.txt real(v({topology.output})) imag(v({topology.output}))")
    currents = []
    for k in range(1, len(topology.stages) + 1):
        for drive in PROBE_PORTS:
            for port in PROBE_PORTS:
                currents += [f"real(-i(vp{k}{drive}_{port}))", f"imag(-i(vp{k}{drive}_{port}))"]
    lines.append("wrdata probes.txt " + " ".join(currents))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _device(topology, k):
    return f"n.xchain.{topology.stages[k - 1].name}.{topology.device}.nsg13_lv_nmos"


def _resistor(topology, k, name):
    return f"n.xchain.{topology.stages[k - 1].name}.{name}.nr1"


def chain_figures(topology):
    """(name, expression) of every figure printed after the first operating point."""
    figures = [(f"v_{node}", f"v({node})") for node in topology.ports if node not in ("vdd", "vss")]
    for k in range(1, len(topology.stages) + 1):
        figures += [(f"s{k}_{name}", f"@{_device(topology, k)}[{name}]") for name in DEVICE_FIGURES]
        figures.append((f"s{k}_rl", f"@{_resistor(topology, k, topology.load)}[r_dc]"))
        feedback = " + ".join(f"@{_resistor(topology, k, name)}[r_dc]" for name in topology.feedback)
        figures.append((f"s{k}_rf", feedback))
    for name, _ in topology.wires:
        figures.append((f"wire_{name}", f"@c.xchain.{name}.c1[capacitance]"))
    for name, _, _, _ in topology.spirals:
        for element, kind, quantity in SPIRAL_ELEMENTS:
            figures.append((f"{name}_{element}", f"@{kind}.{name}.{element}[{quantity}]"))
    return figures


def probe_figures(topology):
    return [
        (f"p{k}{drive}_ids", f"@n.xp{k}{drive}.{topology.device}.nsg13_lv_nmos[ids]")
        for k in range(1, len(topology.stages) + 1)
        for drive in PROBE_PORTS
    ]


def _echo(figures):
    lines = []
    for name, expression in figures:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return lines


# Turn the printout into stage values


@dataclass(frozen=True)
class StageOp:
    """Small-signal values of one stage. Device capacitances are totals with overlap and junction."""

    ids: float
    vgs: float
    vds: float
    gm: float
    gds: float
    cgg: float
    cgd: float
    cdg: float
    cdd: float
    rg: float
    rl: float
    rf: float
    c_out: float = 0.0
    c_fb: float = 0.0
    c_out_fb: float = 0.0
    c_fb_out: float = 0.0

    @property
    def cgs(self):
        return self.cgg - self.cgd

    @property
    def cdb(self):
        return self.cdd - self.cgd


@dataclass(frozen=True)
class CornerRun:
    corner: object
    stages: tuple
    wires: tuple
    freq: np.ndarray
    zt: np.ndarray
    probe_errors: tuple


def simulate_corner(topology, corner, folder, circuits=CIRCUITS):
    """Run the deck at one corner and read the stages, the wire loads and the chain's response."""
    folder = pathlib.Path(folder)
    log = run_deck(deck_text(topology, corner, circuits), folder)
    return read_corner(topology, corner, log, folder)


def read_corner(topology, corner, log, folder):
    names = [name for name, _ in chain_figures(topology) + probe_figures(topology)]
    figures = read_figures(log, names)
    count = len(topology.stages)
    freq, chain = measure.read_wrdata(folder / "chain.txt", 2)
    probe_freq, probe = measure.read_wrdata(folder / "probes.txt", 2 * 9 * count)
    if freq.size != probe_freq.size or not np.allclose(freq, probe_freq):
        raise SimulationError("the chain and probe sweeps differ")
    admittances = (probe[0::2] + 1j * probe[1::2]).reshape(count, 3, 3, -1)

    # Check that every probe copy sits at the chain's own operating point
    for k in range(1, count + 1):
        for drive in PROBE_PORTS:
            probe_current, stage_current = figures[f"p{k}{drive}_ids"], figures[f"s{k}_ids"]
            if not math.isclose(probe_current, stage_current, rel_tol=1e-4):
                raise ModelError(f"probe p{k}{drive} carries {probe_current:.6g} A, stage {k} {stage_current:.6g} A")

    point = int(np.argmin(abs(np.log(freq / PROBE_HZ))))
    stages, errors = [], []
    for k in range(count):
        # Transpose the probe rows, which run by driven port, into y[port, driven port]
        stage, error = stage_values(figures, k + 1, admittances[k][:, :, point].T, 2 * math.pi * freq[point])
        stages.append(stage)
        errors.append(error)

    wires = tuple((node, figures[f"wire_{name}"]) for name, node in topology.wires)
    check_spiral_elements(topology, figures)
    return CornerRun(corner, tuple(stages), wires, freq, chain[0] + 1j * chain[1], tuple(errors))


def check_spiral_elements(topology, figures):
    """Raise if seitia_spiral.sp no longer matches the pi model used here."""
    for name, inductance, _, _ in topology.spirals:
        for element, value in spiral_values(inductance).items():
            simulated = figures[f"{name}_{element}"]
            if not math.isclose(simulated, value, rel_tol=1e-4):
                raise ModelError(f"{name}.{element} is {simulated:.4g} in ngspice, the model expects {value:.4g}")


def stage_values(figures, k, y, omega):
    """StageOp of stage k and its relative error against the probe admittance y over (in, out, fb).

    PSP prints its intrinsic capacitances, the overlaps and the drain junction apart, each as a
    total over all fingers, so they are added here. The probe's gate row and forward term check
    that sum. The capacitances at out and fb beyond the device are taken from the probe.
    """
    f = {name: figures[f"s{k}_{name}"] for name in DEVICE_FIGURES + ("rl", "rf")}
    device = StageOp(
        ids=f["ids"],
        vgs=f["vgs"],
        vds=f["vds"],
        gm=f["gm"],
        gds=f["gds"],
        cgg=f["cgg"] + f["cgsol"] + f["cgdol"],
        cgd=f["cgd"] + f["cgdol"],
        cdg=f["cdg"] + f["cgdol"],
        cdd=f["cdd"] + f["cgdol"] + f["cjd"],
        rg=f["rg"],
        rl=f["rl"],
        rf=f["rf"],
    )
    stage = replace(
        device,
        c_out=float((y[1, 1] - device_admittance(device, omega)[1, 1]).imag / omega),
        c_fb=float(y[2, 2].imag / omega),
        c_out_fb=float(y[1, 2].imag / omega),
        c_fb_out=float(y[2, 1].imag / omega),
    )
    scale = np.sqrt(np.outer(abs(np.diag(y)), abs(np.diag(y))))
    return stage, abs(stage_admittance(stage, omega) - y) / scale


def device_admittance(stage, omega):
    """Admittance of the gain device over (in, out, fb), with its gate resistance in series at in."""
    s = 1j * omega
    intrinsic = np.array([[s * stage.cgg, -s * stage.cgd], [stage.gm - s * stage.cdg, stage.gds + s * stage.cdd]])
    series = np.diag([stage.rg, 0.0])
    y = np.zeros((3, 3), complex)
    y[:2, :2] = np.linalg.solve(np.eye(2) + intrinsic @ series, intrinsic)
    return y


def stage_admittance(stage, omega):
    """Admittance of the whole stage over (in, out, fb)."""
    s = 1j * omega
    y = device_admittance(stage, omega)
    g_feedback = 1 / stage.rf
    y[1, 1] += 1 / stage.rl + g_feedback + s * stage.c_out
    y[2, 2] += g_feedback + s * stage.c_fb
    y[1, 2] += -g_feedback + s * stage.c_out_fb
    y[2, 1] += -g_feedback + s * stage.c_fb_out
    return y


# Build the nodal model


class Network:
    """Modified nodal analysis in conductance and capacitance matrices. Nodes 0, vss and vdd are ground."""

    def __init__(self):
        self.index = {}
        self.g_entries = []
        self.c_entries = []

    def node(self, name):
        if name in ("0", "vss", "vdd"):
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

    def matrices(self):
        size = len(self.index)
        g = np.zeros((size, size))
        c = np.zeros((size, size))
        for r, column, value in self.g_entries:
            g[r, column] += value
        for r, column, value in self.c_entries:
            c[r, column] += value
        return g, c

    def solve(self, freq, node):
        """Node voltages for 1 A into `node`, one column per frequency."""
        g, c = self.matrices()
        rhs = np.zeros(len(self.index))
        rhs[self.index[node]] = 1.0
        return np.array([np.linalg.solve(g + 2j * np.pi * f * c, rhs) for f in np.atleast_1d(freq)]).T

    def transfer(self, freq, source, sink):
        return self.solve(freq, source)[self.index[sink]]


def add_spiral(network, name, a, b, inductance, series=True):
    """Stamp the spiral pi model, with or without its series branch."""
    value = spiral_values(inductance)
    if series:
        network.inductor(f"{name}.ls", a, f"{name}.mid", value["ls"])
        network.conductance(f"{name}.mid", b, 1 / value["rs"])
        network.capacitance(a, b, value["cs"])
    for port, inner in ((a, f"{name}.na"), (b, f"{name}.nb")):
        network.capacitance(port, inner, value["coxa"])
        network.conductance(inner, "0", 1 / value["rsia"])
        network.capacitance(inner, "0", value["csia"])


def add_device(network, gate, drain, stage):
    network.add("c", gate, gate, stage.cgg)
    network.add("c", gate, drain, -stage.cgd)
    network.add("g", drain, gate, stage.gm)
    network.add("c", drain, gate, -stage.cdg)
    network.add("g", drain, drain, stage.gds)
    network.add("c", drain, drain, stage.cdd)


def chain_network(topology, stages, wires, inductances, scales=None, open_stage=None):
    """The main chain. Stage `open_stage` loses its device, feedback resistor and spiral branch."""
    scales = scales or [1.0] * len(stages)
    network = Network()
    network.capacitance(topology.input, "0", PHOTODIODE_F)
    network.capacitance(topology.output, "0", LOAD_F)
    for node, value in wires:
        network.capacitance(node, "0", value)

    for k, (place, stage) in enumerate(zip(topology.stages, stages)):
        i, o, f = place.input, place.output, place.feedback
        network.conductance(o, "0", 1 / stage.rl)
        network.add("c", o, o, stage.c_out)
        network.add("c", f, f, stage.c_fb)
        if k != open_stage:
            gate = f"{place.name}.gate"
            network.conductance(i, gate, 1 / stage.rg)
            add_device(network, gate, o, stage)
            network.conductance(o, f, 1 / (stage.rf * scales[k]))
            network.add("c", o, f, stage.c_out_fb)
            network.add("c", f, o, stage.c_fb_out)
        name, _, a, b = topology.spirals[k]
        add_spiral(network, name, a, b, inductances[k], series=k != open_stage)
    return network


def sweep(start=SWEEP_START_HZ, stop=SWEEP_STOP_HZ, per_decade=SWEEP_PER_DECADE):
    return start * 10 ** (np.arange(round(math.log10(stop / start) * per_decade) + 1) / per_decade)


def transimpedance(topology, run, inductances, freq, scales=None):
    network = chain_network(topology, run.stages, run.wires, inductances, scales)
    return network.transfer(freq, topology.input, topology.output)


def damping(pole):
    return float(-pole.real / abs(pole))


# Derive the spirals


def cancellation_inductance(r, ci, co, cf, gm, go):
    """Zero-pole cancellation condition, Ghasemi, chapter 5, equation 5.4."""
    return (r * (ci + co) + r**2 * (ci * go + cf * gm)) / (go + gm)


@dataclass(frozen=True)
class StageTerms:
    r: float
    ci: float
    co: float
    cf: float
    gm: float
    go: float


def stage_terms(topology, run, inductances, k, scales=None):
    """R, Ci, Co, Cf, Gm and go of stage k in the loaded chain.

    The chain is taken with stage k's own device, feedback resistor and spiral branch removed.
    Ci is the gate capacitance plus every capacitor on the input node. Co and go are read from
    the admittance at the drain at midband, so they carry the next stage's closed-loop input and
    every spiral port on the node. The input node's admittance is not used the same way, because
    the previous stage's closed-loop output looks inductive there. The fb node lies between R and
    the spiral, whose impedances are equal at the zero, so half its capacitance goes to each side.
    """
    scales = scales or [1.0] * len(topology.stages)
    stage = run.stages[k]
    place = topology.stages[k]
    network = chain_network(topology, run.stages, run.wires, inductances, scales, open_stage=k)
    _, capacitance = network.matrices()
    omega = 2 * math.pi * measure.MIDBAND_HZ
    drain = 1 / network.solve(measure.MIDBAND_HZ, place.output)[network.index[place.output], 0]
    shared = 0.5 * capacitance[network.index[place.feedback], network.index[place.feedback]]
    return StageTerms(
        r=stage.rf * scales[k],
        ci=stage.cgs + capacitance[network.index[place.input], network.index[place.input]] + shared,
        co=stage.cdb + drain.imag / omega + shared,
        cf=stage.cgd,
        gm=stage.gm,
        go=stage.gds + drain.real,
    )


def cancellation_value(topology, run, k, inductances, scales=None, upper=CANCELLATION_SEARCH_H):
    """Equation 5.4 for stage k, solved together with its own spiral's Cox, which grows with l.

    None means that no l up to `upper` meets the condition, because the spiral's own port
    capacitance grows faster than the condition can follow.
    """

    def excess(value):
        terms = stage_terms(topology, run, _with(inductances, k, value), k, scales)
        return cancellation_inductance(terms.r, terms.ci, terms.co, terms.cf, terms.gm, terms.go) - value

    if excess(upper) > 0:
        return None
    return scipy.optimize.brentq(excess, 1e-13, upper, xtol=1e-15, maxiter=200)


def _with(values, k, value):
    changed = list(values)
    changed[k] = value
    return changed


def chain_pairs(topology, run, inductances, scales=None):
    """Complex poles of the chain below the peaking limit, each with the share that every stage takes in it.

    A stage takes part through its input, drain and fb nodes, its gate and its spiral, and the
    share of a state is its modal participation (left times right eigenvector).
    """
    network = chain_network(topology, run.stages, run.wires, inductances, scales)
    g, c = network.matrices()
    values, left, right = scipy.linalg.eig(-g, c * MODE_SCALE, left=True, right=True)
    members = []
    for k, place in enumerate(topology.stages):
        name = topology.spirals[k][0]
        nodes = {place.input, place.output, place.feedback, f"{place.name}.gate"}
        nodes |= {f"{name}.mid", f"{name}.na", f"{name}.nb", f"{name}.ls#branch"}
        members.append([network.index[n] for n in nodes if n in network.index])

    pairs = []
    for value, left_vector, right_vector in zip(values, left.T, right.T):
        if not np.isfinite(value):
            continue
        pole = value * MODE_SCALE
        # Skip real poles, which eig can return as pairs split by rounding
        if pole.imag <= 1e-2 * abs(pole) or abs(pole) > 2 * math.pi * measure.PEAKING_TOP_HZ:
            continue
        weight = abs(np.conj(c.T @ left_vector) * right_vector)
        weight /= weight.sum()
        pairs.append((pole, [float(weight[m].sum()) for m in members]))
    return sorted(pairs, key=lambda pair: abs(pair[0]))


@dataclass(frozen=True)
class Derivation:
    cancellation: object
    factor: object
    final: object
    damping: object


def derive_inductances(topology, run, scales=None):
    """Cancellation value of each stage, then flatness factors until every pair of the chain is damped.

    Each cancellation value is found with the other spirals at their seitia.sp values. The stage
    that takes the largest share in the least damped pair loses ten steps at a time, and then each
    factor is raised one step at a time for as long as every pair stays damped. A stage without a
    cancellation value keeps its seitia.sp spiral during the search.
    """
    used = used_inductances(topology)
    count = len(topology.stages)
    cancellations = [cancellation_value(topology, run, k, used, scales) for k in range(count)]
    steps = [0] * count

    def inductances():
        return [
            cancellation * (1 - FLATNESS_STEP * step) if cancellation is not None else spiral
            for cancellation, step, spiral in zip(cancellations, steps, used)
        ]

    def weakest():
        pairs = chain_pairs(topology, run, inductances(), scales)
        weak = [pair for pair in pairs if damping(pair[0]) < DAMPING_TARGET]
        return min(weak, key=lambda pair: damping(pair[0])) if weak else None

    # Lower the owner of the least damped pair in coarse steps
    coarse = 10
    settled = False
    for _ in range(count * FLATNESS_STEPS // coarse + 1):
        pair = weakest()
        if pair is None:
            settled = True
            break
        owners = [
            k for k in np.argsort(pair[1])[::-1] if cancellations[k] is not None and steps[k] + coarse <= FLATNESS_STEPS
        ]
        if not owners:
            break
        steps[owners[0]] += coarse

    # Give back single steps while the chain stays damped
    if settled:
        for k in range(count):
            while steps[k] > 0:
                steps[k] -= 1
                if weakest() is not None:
                    steps[k] += 1
                    break

    pairs = chain_pairs(topology, run, inductances(), scales)
    derivations = []
    for k in range(count):
        owned = [pole for pole, shares in pairs if int(np.argmax(shares)) == k]
        zeta = damping(owned[0]) if owned else None
        if cancellations[k] is None:
            derivations.append(Derivation(None, None, None, zeta))
        else:
            factor = round(1 - FLATNESS_STEP * steps[k], 6)
            final = cancellations[k] * factor if settled else None
            derivations.append(Derivation(cancellations[k], factor, final, zeta))
    return derivations


def spiral_failures(topology, derivations):
    """Every used or derived spiral that misses the limit, as sentences."""
    failures = []
    for k, ((name, used, _, _), derivation) in enumerate(zip(topology.spirals, derivations), 1):
        checks = {f"{name} in seitia.sp": used}
        if derivation.final is not None:
            checks[f"derived L{k}"] = derivation.final
        elif derivation.cancellation is None:
            pass
        else:
            failures.append(f"stage {k} has no derived spiral, because the chain cannot be damped to {DAMPING_TARGET:g}")
        for label, value in checks.items():
            try:
                check_spirals({label: value})
            except SpiralLimitError as error:
                failures.append(str(error))
    return failures


# Fit poles and zeros


def _full_set(poles):
    return np.concatenate([[p] if p.imag == 0 else [p, p.conjugate()] for p in poles])


def _upper_poles(values):
    """One entry per real pole or complex pair, with unstable poles flipped into the left half plane."""
    values = np.where(values.real > 0, -values.conj(), values)
    kept = [v for v in values if v.imag >= 0]
    return np.array([v.real + 0j if abs(v.imag) < 1e-9 * abs(v) else v for v in kept])


def _basis(s, poles):
    """Real partial-fraction basis, one column per real pole and two per complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _state_matrix(poles):
    blocks, inputs = [], []
    for pole in poles:
        if pole.imag == 0:
            blocks.append(np.array([[pole.real]]))
            inputs.append([1.0])
        else:
            blocks.append(np.array([[pole.real, pole.imag], [-pole.imag, pole.real]]))
            inputs.append([2.0, 0.0])
    return scipy.linalg.block_diag(*blocks), np.concatenate(inputs)


@dataclass(frozen=True)
class RationalFit:
    poles: np.ndarray
    coefficients: np.ndarray
    scale_hz: float
    error: float = math.nan

    def __call__(self, freq):
        return _basis(2j * np.pi * np.asarray(freq), self.poles) @ self.coefficients

    def all_poles(self):
        return _full_set(self.poles)

    def zeros(self):
        """Finite zeros, as generalized eigenvalues of the fit's state-space pencil."""
        omega = 2 * np.pi * self.scale_hz
        a, b = _state_matrix(self.poles / omega)
        # Zeros do not depend on the scale of c, and a tiny c upsets the QZ step
        c = self.coefficients / np.linalg.norm(self.coefficients)
        size = a.shape[0]
        pencil = np.block([[a, b[:, None]], [c[None, :], np.zeros((1, 1))]])
        mass = np.zeros_like(pencil)
        mass[:size, :size] = np.eye(size)
        values = scipy.linalg.eigvals(pencil, mass)
        return values[np.isfinite(values)] * omega


def _least_squares(matrix, target):
    """Real least-squares solution of a complex system, with columns scaled to unit norm."""
    stacked = np.vstack([matrix.real, matrix.imag])
    norms = np.linalg.norm(stacked, axis=0)
    solution = np.linalg.lstsq(stacked / norms, np.concatenate([target.real, target.imag]), rcond=None)[0]
    return solution / norms


def vector_fit(freq, response, order, rounds=40, scale_hz=1e10):
    """Fit a strictly proper rational function with `order` poles to a sampled complex response.

    The fit weights every point by 1/|response|, so its error is spread evenly in dB. Poles and
    coefficients are in rad/s, and `error` is the largest relative error over the samples.
    """
    omega = 2 * np.pi * scale_hz
    s = 2j * np.pi * np.asarray(freq) / omega
    magnitude = float(np.median(abs(np.asarray(response))))
    h = np.asarray(response, dtype=complex) / magnitude
    weight = 1 / abs(h)

    # Start from lightly damped pairs spread over the band
    peaks = np.geomspace(abs(s[0]) * 2, abs(s[-1]), order // 2)
    poles = np.array([complex(-b / 100, b) for b in peaks])
    if order % 2:
        poles = np.append(poles, complex(-abs(s[-1]) / 2, 0))

    # Move the poles to the zeros of the weighting function
    for _ in range(rounds):
        phi = _basis(s, poles)
        solution = _least_squares(np.hstack([phi, -h[:, None] * phi]) * weight[:, None], h * weight)
        a, b = _state_matrix(poles)
        moved = _upper_poles(np.linalg.eigvals(a - np.outer(b, solution[phi.shape[1]:])))
        old, new = np.sort_complex(_full_set(poles)), np.sort_complex(_full_set(moved))
        poles = moved
        if old.size == new.size and np.max(abs(new - old) / abs(old)) < 1e-10:
            break

    # Solve for the residues with the poles held
    coefficients = _least_squares(_basis(s, poles) * weight[:, None], h * weight)
    fit = RationalFit(poles * omega, coefficients * omega * magnitude, scale_hz)
    return replace(fit, error=float(np.max(abs(fit(freq) / np.asarray(response) - 1))))


def fit_response(freq, response, orders=range(6, 25, 2), tolerance=FIT_TARGET):
    """The lowest-order fit within the tolerance, or the best one tried."""
    best = None
    for order in orders:
        fit = vector_fit(freq, response, order)
        if best is None or fit.error < best.error:
            best = fit
        if fit.error <= tolerance:
            return fit
    return best


@dataclass(frozen=True)
class StageFit:
    zero_rate: float
    zero: object
    cancelled: object
    pair: object


def stage_fits(topology, run, fit):
    """Feedback zero, the pole nearest it and the remaining pair of each stage in a fitted response.

    The zero is the left-half-plane zero nearest R/L within a factor of two. It can be complex,
    because a nearly cancelled doublet is often fitted as two complex pairs. Each stage's pair is
    the fitted pair nearest the lowest pair that the stage owns in the chain model, and no fitted
    pair serves two stages.
    """
    used = used_inductances(topology)
    zeros = [z for z in fit.zeros() if z.real < 0 and z.imag >= 0]
    poles = fit.all_poles()
    pairs = [p for p in poles if p.imag > 0]

    # Pair each stage with a fitted pair, nearest first
    owned = {}
    for pole, shares in chain_pairs(topology, run, used):
        owned.setdefault(int(np.argmax(shares)), pole)
    candidates = sorted((abs(pair - guide) / abs(guide), k, j) for k, guide in owned.items() for j, pair in enumerate(pairs))
    assigned = {}
    for _, k, j in candidates:
        if k not in assigned and j not in assigned.values():
            assigned[k] = j

    results = []
    for k, stage in enumerate(run.stages):
        rate = stage.rf / used[k]
        near = [z for z in zeros if abs(math.log(abs(z) / rate)) <= math.log(2)]
        zero = min(near, key=lambda z: abs(math.log(abs(z) / rate))) if near else None
        cancelled = min(poles, key=lambda p: abs(p - zero)) if zero is not None else None
        pair = pairs[assigned[k]] if k in assigned else None
        results.append(StageFit(rate, zero, cancelled, pair))
    return results


# Judge responses


def response_figures(freq, zt):
    """Midband transimpedance in dBOhm, bandwidth in Hz (inf beyond the sweep) and peaking in dB."""
    db = 20 * np.log10(abs(zt))
    try:
        bandwidth = measure.bandwidth(freq, db)
    except measure.MeasureError:
        bandwidth = math.inf
    top = min(measure.PEAKING_TOP_HZ, freq[-1])
    return measure.value_at(freq, db, measure.MIDBAND_HZ), bandwidth, measure.peaking(freq, db, top_hz=top)


def largest_difference_db(freq, model, reference, top_hz=COMPARE_TOP_HZ):
    band = freq <= top_hz * (1 + 1e-9)
    return float(np.max(abs(20 * np.log10(abs(model[band]) / abs(reference[band])))))


# Search the largest transimpedance


@dataclass(frozen=True)
class Design:
    scales: tuple
    inductances: tuple
    rule_met: bool
    zt_dbohm: float = math.nan
    bandwidth_hz: float = math.nan
    peaking_db: float = math.nan
    limits: tuple = ()

    @property
    def feasible(self):
        return self.rule_met and self.bandwidth_hz >= BANDWIDTH_TARGET_HZ and self.peaking_db <= PEAKING_LIMIT_DB


def evaluate_design(topology, derive_run, judge_run, scales, cache):
    """Spirals derived at derive_run for these feedback scales, and the response at judge_run."""
    key = tuple(round(scale, 9) for scale in scales)
    if key not in cache:
        # A stage that the condition cannot serve keeps its seitia.sp spiral, as in the derivation
        used = used_inductances(topology)
        cache[key] = [
            d.final if d.cancellation is not None else spiral
            for d, spiral in zip(derive_inductances(topology, derive_run, list(scales)), used)
        ]
    inductances = cache[key]
    if None in inductances or max(inductances) > SPIRAL_LIMIT_H:
        return Design(tuple(scales), tuple(inductances), False)
    freq = sweep(per_decade=20)
    zt = transimpedance(topology, judge_run, inductances, freq, list(scales))
    midband, bandwidth, peaking = response_figures(freq, zt)
    return Design(tuple(scales), tuple(inductances), True, midband, bandwidth, peaking)


def _climb(topology, derive_run, judge_run, grid, start, cache):
    """Steepest ascent by single grid steps of one stage's scale, while the design stays feasible."""
    index = list(start)
    best = evaluate_design(topology, derive_run, judge_run, [grid[i] for i in index], cache)
    if not best.feasible:
        return None, index
    for _ in range(SEARCH_STEPS):
        moves, limits = [], set()
        for k in range(len(index)):
            if index[k] + 1 >= len(grid):
                limits.add("grid end")
                continue
            trial = _with(index, k, index[k] + 1)
            design = evaluate_design(topology, derive_run, judge_run, [grid[i] for i in trial], cache)
            if design.feasible:
                moves.append((design.zt_dbohm, trial, design))
            elif not design.rule_met:
                limits.add("spiral rule")
            else:
                limits.add("bandwidth" if design.bandwidth_hz < BANDWIDTH_TARGET_HZ else "peaking")
        if not moves:
            return replace(best, limits=tuple(sorted(limits))), index
        _, index, best = max(moves, key=lambda move: move[0])
    raise ModelError(f"the transimpedance search did not end within {SEARCH_STEPS} steps")


def largest_transimpedance(topology, derive_run, judge_run, cache):
    """Largest midband transimpedance that meets the bandwidth target and the peaking limit with
    every derived spiral within the limit.

    Each stage's feedback resistance is scaled on its own. Every point of a coarse grid is tried,
    because the spiral rule leaves a ragged feasible region. From the best of them, the single
    step that gives the largest transimpedance is then taken on a grid four times finer, for as
    long as the design stays feasible.
    """
    count = len(topology.stages)
    coarse = np.geomspace(SEARCH_SCALE_LOW, SEARCH_SCALE_HIGH, SEARCH_POINTS)
    fine = np.geomspace(SEARCH_SCALE_LOW, SEARCH_SCALE_HIGH, 4 * (SEARCH_POINTS - 1) + 1)
    best = None
    for index in itertools.product(range(SEARCH_POINTS), repeat=count):
        design = evaluate_design(topology, derive_run, judge_run, [coarse[i] for i in index], cache)
        if design.feasible and (best is None or design.zt_dbohm > best[0].zt_dbohm):
            best = (design, index)
    if best is None:
        return None
    design, _ = _climb(topology, derive_run, judge_run, fine, [4 * i for i in best[1]], cache)
    return design


# Write the report


def _nh(value):
    return "none" if value is None else f"{value * 1e9:.2f}"


def _ghz(rate):
    return "none" if rate is None else f"{abs(rate) / (2 * math.pi) / 1e9:.2f}"


def _ratio(value):
    return "none" if value is None else f"{value:.2f}"


def _bandwidth(value):
    return "above the sweep" if math.isinf(value) else f"{value / 1e9:.2f}"


def report_text(topology, runs, derivations, fits, searches, failures):
    tt = runs["tt"]
    used = used_inductances(topology)
    lines = [
        f"Generated by `{REPORT_COMMAND}` (make inductors). Do not edit.",
        "",
        "# seitia inductors",
        "",
        "Each stage of the main chain has a spiral from its fb node to its input. This report gives the",
        "spiral that the chain model derives for each stage and checks the spirals that seitia.sp uses.",
        "Run make inductors again whenever you change seitia_chain.sp, seitia_stage.sp or the spirals.",
        "",
        "The chain model is a nodal model of the main chain with the 150 fF photodiode at in and 40 fF at d3.",
        "Each stage is built from its ngspice operating point and checked against an AC probe of the same",
        "stage at the same bias. The spirals are the lumped pi model of seitia_spiral.sp.",
        "",
        "A spiral starts from the zero-pole cancellation condition, equation 5.4 of Ghasemi, \"Analysis and",
        "Design of Wideband CMOS Transimpedance Amplifiers Using Inductive Feedback\", chapter 5. The",
        "condition is solved together with the spiral's own Cox, which grows with l. A flatness factor then",
        f"lowers L in steps of {FLATNESS_STEP:g} until every complex pair of the chain below "
        f"{measure.PEAKING_TOP_HZ / 1e9:g} GHz has a damping ratio",
        f"of at least {DAMPING_TARGET:g} at tt. Every spiral, derived or used, must be at most {SPIRAL_LIMIT_H * 1e9:g} nH.",
        "",
        "## Result",
        "",
    ]
    if failures:
        lines += ["The inductor check fails, and make inductors exits with an error:", ""]
        lines += [f"- {failure}." for failure in failures]
    else:
        lines.append(f"Every derived and used spiral is at most {SPIRAL_LIMIT_H * 1e9:g} nH.")
    unserved = [k + 1 for k, derivation in enumerate(derivations) if derivation.cancellation is None]
    if unserved:
        names = " and ".join(str(k) for k in unserved)
        lines += [
            "",
            f"Equation 5.4 has no solution up to {CANCELLATION_SEARCH_H * 1e9:g} nH for stage{'s' if len(unserved) > 1 else ''} "
            f"{names} at {'their' if len(unserved) > 1 else 'its'} feedback resistance, so "
            f"{'those spirals are' if len(unserved) > 1 else 'that spiral is'} not derived from the cancellation condition.",
            "They keep the values of seitia.sp, which the chain search chose. This is listed as open work.",
        ]

    # List the spirals at tt
    used_damping = {}
    for pole, shares in chain_pairs(topology, tt, used):
        used_damping.setdefault(int(np.argmax(shares)), damping(pole))
    lines += [
        "",
        "## Spirals at tt",
        "",
        "| Stage | R (Ω) | Cancellation L (nH) | Factor | Derived L (nH) | Used L (nH) | Damping, derived | Damping, used |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for k, derivation in enumerate(derivations):
        lines.append(
            f"| {k + 1} | {tt.stages[k].rf:.1f} | {_nh(derivation.cancellation)} | {_ratio(derivation.factor)} "
            f"| {_nh(derivation.final)} | {_nh(used[k])} | {_ratio(derivation.damping)} | {_ratio(used_damping.get(k))} |"
        )
    lines += [
        "",
        "The damping of a stage is that of the lowest complex pair in which the stage takes the largest share",
        "(modal participation of its nodes and spiral). A stage that owns no complex pair shows none. A stage",
        f"without a cancellation value has no l up to {CANCELLATION_SEARCH_H * 1e9:g} nH that meets equation 5.4, "
        "because its spiral's",
        "port capacitance grows faster than the condition. Its seitia.sp spiral is kept while the other factors",
        "are found.",
    ]

    # List the operating points
    lines += [
        "",
        "## Operating points",
        "",
        "Capacitances are totals over all fingers with overlap and junction (Cgs = Cgg − Cgd, Cdb = Cdd − Cgd).",
        "R is the rsil and rhigh feedback resistor and RL the load, both from their DC resistance. The probe",
        f"column is the largest difference between the stage model and its AC probe at {PROBE_HZ / 1e9:g} GHz, "
        "relative to the",
        f"port admittances. The run stops above {PROBE_TOLERANCE * 100:g} %.",
        "",
        "| Corner | Stage | ID (mA) | gm (mS) | gds (mS) | Cgs (fF) | Cgd (fF) | Cdb (fF) | R (Ω) | RL (Ω) | Probe |",
        "|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for name, run in runs.items():
        for k, stage in enumerate(run.stages):
            lines.append(
                f"| {name} | {k + 1} | {stage.ids * 1e3:.2f} | {stage.gm * 1e3:.2f} | {stage.gds * 1e3:.2f} "
                f"| {stage.cgs * 1e15:.1f} | {stage.cgd * 1e15:.1f} | {stage.cdb * 1e15:.1f} | {stage.rf:.1f} "
                f"| {stage.rl:.1f} | {run.probe_errors[k].max() * 100:.2f} % |"
            )

    # Compare the model with ngspice
    lines += [
        "",
        "## Model against ngspice",
        "",
        "Both responses are v(d3)/i(in) of the chain with the spirals of seitia.sp. The difference is the",
        f"largest from {SWEEP_START_HZ / 1e6:g} MHz to {COMPARE_TOP_HZ / 1e9:g} GHz. "
        f"The run stops above {MODEL_TOLERANCE_DB:g} dB at tt.",
        "",
        "| Corner | Zt (dBΩ) | Bandwidth (GHz) | Model bandwidth (GHz) | Peaking (dB) | Largest difference (dB) |",
        "|---|---|---|---|---|---|",
    ]
    for name, run in runs.items():
        model = transimpedance(topology, run, used, run.freq)
        midband, bandwidth, peaking = response_figures(run.freq, run.zt)
        _, model_bandwidth, _ = response_figures(run.freq, model)
        difference = largest_difference_db(run.freq, model, run.zt)
        lines.append(
            f"| {name} | {midband:.2f} | {_bandwidth(bandwidth)} | {_bandwidth(model_bandwidth)} | {peaking:.2f} "
            f"| {difference:.3f} |"
        )

    # List the fitted poles and zeros
    lines += [
        "",
        "## Fitted poles and zeros",
        "",
        "A rational function is fitted to each ngspice response by vector fitting with relative weighting.",
        "For each stage the table gives the feedback zero R/L with the spiral of seitia.sp, the fitted zero",
        "nearest it (within a factor of two), the fitted pole nearest that zero, and the fitted pair nearest",
        "the pair that the stage owns in the chain model. Frequencies are magnitudes. Note that a nearly",
        "cancelled doublet is often fitted as two complex pairs.",
        "",
        "| Corner | Order | Fit error | Stage | R/L (GHz) | Zero (GHz) | Nearest pole (GHz) | Pair (GHz) | Pair damping |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for name, (fit, results) in fits.items():
        for k, result in enumerate(results):
            zeta = None if result.pair is None else damping(result.pair)
            lines.append(
                f"| {name} | {len(fit.all_poles())} | {fit.error * 100:.3f} % | {k + 1} | {_ghz(result.zero_rate)} "
                f"| {_ghz(result.zero)} | {_ghz(result.cancelled)} | {_ghz(result.pair)} | {_ratio(zeta)} |"
            )

    # Give the largest transimpedance
    lines += [
        "",
        f"## Largest transimpedance at {BANDWIDTH_TARGET_HZ / 1e9:g} GHz",
        "",
        "Each stage's feedback resistance is scaled on its own between "
        f"{SEARCH_SCALE_LOW:g} and {SEARCH_SCALE_HIGH:g} times its present value, and",
        "the spirals are derived again by the rule above at tt. A design counts when its bandwidth is at least",
        f"{BANDWIDTH_TARGET_HZ / 1e9:g} GHz, its peaking at most {PEAKING_LIMIT_DB:g} dB "
        "(the specification's limit) and every derived spiral within the limit.",
        "The operating point of each corner and every capacitance other than the spirals' are held, so the",
        "figures assume that a changed feedback resistor keeps its bias and its own capacitance. The ss_cold",
        "row uses spirals derived at tt. The last column names what stops the next step of the search.",
        "",
        "| Corner | Zt (dBΩ) | Bandwidth (GHz) | Peaking (dB) | R (Ω) | L (nH) | Limited by |",
        "|---|---|---|---|---|---|---|",
    ]
    for name, design in searches.items():
        if design is None:
            lines.append(f"| {name} | none | | | | | no scaling meets all three conditions |")
            continue
        resistances = " / ".join(f"{stage.rf * scale:.0f}" for stage, scale in zip(tt.stages, design.scales))
        inductances = " / ".join(_nh(value) for value in design.inductances)
        lines.append(
            f"| {name} | {design.zt_dbohm:.2f} | {_bandwidth(design.bandwidth_hz)} | {design.peaking_db:.2f} "
            f"| {resistances} | {inductances} | {', '.join(design.limits)} |"
        )
    lines.append("")
    return "\n".join(lines)


# Run from the command line


def progress(message):
    print(f"chain model: {message}", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive seitia's spirals and write the chain model report.")
    parser.add_argument("--report", type=pathlib.Path, required=True, help="Markdown report to write")
    known = read_corners()
    parser.add_argument("--corners", nargs="+", default=list(known), choices=list(known), help="tt always runs")
    args = parser.parse_args(argv)
    corners = ["tt"] + [name for name in args.corners if name != "tt"]

    try:
        runs = {}
        BUILD.mkdir(exist_ok=True)
        with tempfile.TemporaryDirectory(dir=BUILD, prefix="chain_model_") as folder:
            # Copy the circuits so that an edit during the run cannot mix two versions
            circuits = pathlib.Path(folder) / "circuits"
            shutil.copytree(CIRCUITS, circuits)
            topology = read_topology(circuits)
            used = used_inductances(topology)
            progress("spirals in seitia.sp: " + ", ".join(f"{name} {_nh(l)} nH" for name, l, _, _ in topology.spirals))

            # Simulate one corner at a time
            for name in corners:
                progress(f"ngspice at {name}")
                runs[name] = simulate_corner(topology, known[name], pathlib.Path(folder) / name, circuits)
                worst = max(error.max() for error in runs[name].probe_errors)
                progress(f"  stage models within {worst * 100:.2f} % of their probes")
                if worst > PROBE_TOLERANCE:
                    raise ModelError(f"a stage model differs from its probe by {worst * 100:.1f} % at {name}")

        # Compare the model with ngspice at tt
        tt = runs["tt"]
        difference = largest_difference_db(tt.freq, transimpedance(topology, tt, used, tt.freq), tt.zt)
        progress(f"model against ngspice at tt: {difference:.3f} dB at most up to {COMPARE_TOP_HZ / 1e9:g} GHz")
        if difference > MODEL_TOLERANCE_DB:
            raise ModelError(f"the model differs from ngspice by {difference:.2f} dB at tt")

        # Derive the spirals at tt
        progress("deriving the spirals at tt")
        derivations = derive_inductances(topology, tt)
        for k, derivation in enumerate(derivations, 1):
            progress(f"  stage {k}: cancellation {_nh(derivation.cancellation)}, derived {_nh(derivation.final)} (nH)")

        # Fit every corner's response
        fits = {}
        for name, run in runs.items():
            fit = fit_response(run.freq, run.zt)
            progress(f"fit at {name}: order {len(fit.all_poles())}, {fit.error * 100:.4f} % at most")
            if fit.error > FIT_LIMIT:
                raise ModelError(f"no fit within {FIT_LIMIT * 100:g} % at {name}")
            fits[name] = (fit, stage_fits(topology, run, fit))

        # Search the largest transimpedance
        searches, cache = {}, {}
        for name in ("tt", "ss_cold"):
            if name in runs:
                progress(f"largest transimpedance at {BANDWIDTH_TARGET_HZ / 1e9:g} GHz, {name}")
                searches[name] = largest_transimpedance(topology, tt, runs[name], cache)

        # Write the report, then fail on any spiral over the limit
        failures = spiral_failures(topology, derivations)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report_text(topology, runs, derivations, fits, searches, failures))
        progress(f"wrote {args.report}")
        if failures:
            raise SpiralLimitError("; ".join(failures))
    except (ModelError, SimulationError, measure.MeasureError) as error:
        print(f"chain model: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
