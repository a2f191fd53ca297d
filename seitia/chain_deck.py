"""seitia chain model deck"""

import math
import pathlib
from dataclasses import dataclass

import numpy as np

from seitia import measure
from seitia.chain_netlist import CIRCUITS, MOS_MODELS, RESISTOR_MODELS, ROOT, SIGNAL_PORTS
from seitia.opread import SimulationError, model_lines, read_figures, run_deck
from seitia.stage_model import GROUND, Capacitor, ModelError, Mos, Network, Resistor, add_element, spiral_values

# Bench
PHOTODIODE_F = 150e-15
LOAD_F = 40e-15

# Sweep and probe check
SWEEP_START_HZ = 1e7
SWEEP_STOP_HZ = 5e10
SWEEP_PER_DECADE = 50
PROBE_TOP_HZ = 20e9
PROBE_TOLERANCE = 0.02

DEVICE_FIGURES = ("ids", "gm", "gds", "cgg", "cgd", "cdg", "cdd", "cgsol", "cgdol", "cjd", "rg")
RESISTOR_FIGURES = ("r_dc", "a1", "p1", "a2", "p2")
SPIRAL_ELEMENTS = (
    ("ls", "l", "inductance"),
    ("rs", "r", "resistance"),
    ("cs", "c", "capacitance"),
    ("coxa", "c", "capacitance"),
    ("rsia", "r", "resistance"),
    ("csia", "c", "capacitance"),
)


LOAD_DECK = ROOT / "benches" / "load.sp"


def deck_text(topology, corner, circuits=CIRCUITS, holds=None):
    """Chain, spirals and stage probes at one corner. `holds` gives the DC level of each held port."""
    holds = holds or {}
    missing = [port for port in topology.held if port not in holds]
    if missing:
        raise ModelError(f"the chain ports {', '.join(missing)} need a DC level (--hold PORT=VOLTS)")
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
    ]
    lines += [f"Vhold_{port} {port} 0 {holds[port]}" for port in topology.held]
    lines += ["", "* main chain with the spirals of the top level"]
    lines.append("Xchain " + " ".join("0" if port == "vss" else port for port in topology.ports) + " seitia_chain")
    lines += [f"{s.name} {s.a} {s.b} 0 seitia_spiral l={s.inductance:.6g}" for s in topology.spirals]

    # Copy each stage once per driven port. The copies start at 0 V and are moved to the
    # chain's node voltages after the first operating point.
    lines += ["", "* stage probes"]
    for k, stage in enumerate(topology.stages, 1):
        wiring = dict(zip(topology.stage_ports, stage.wiring))
        for drive in SIGNAL_PORTS:
            probe = f"p{k}{drive}"
            nodes = [f"{probe}_{port}" if port in SIGNAL_PORTS else _deck_node(wiring[port]) for port in topology.stage_ports]
            lines.append(f"X{probe} {' '.join(nodes)} seitia_stage {stage.params}")
            for port in SIGNAL_PORTS:
                ac = " ac 1" if port == drive else ""
                lines.append(f"V{probe}_{port} {probe}_{port} 0 dc 0{ac}")

    lines += ["", ".control", "set num_threads=1", "op"]
    lines += _echo(chain_figures(topology))
    for k, stage in enumerate(topology.stages, 1):
        for drive in SIGNAL_PORTS:
            for port, node in zip(SIGNAL_PORTS, (stage.input, stage.output, stage.joint)):
                lines.append(f"alter vp{k}{drive}_{port} dc = $&v_{node}")
    lines.append("op")
    lines += _echo(probe_figures(topology))
    lines.append(f"ac dec {SWEEP_PER_DECADE} {SWEEP_START_HZ:g} {SWEEP_STOP_HZ:g}")
    lines.append(f"wrdata chain.txt real(v({topology.output})) imag(v({topology.output}))")
    currents = []
    for k in range(1, len(topology.stages) + 1):
        for drive in SIGNAL_PORTS:
            for port in SIGNAL_PORTS:
                currents += [f"real(-i(vp{k}{drive}_{port}))", f"imag(-i(vp{k}{drive}_{port}))"]
    lines.append("wrdata probes.txt " + " ".join(currents))
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _deck_node(node):
    return "0" if node == "vss" else node


def _key(path):
    return path.replace(".", "_")


def _part_figures(part, prefix):
    key, path = _key(f"{prefix}{part.path}"), f"{prefix}{part.path}"
    if part.model in MOS_MODELS:
        return [(f"{key}_{name}", f"@n.{path}.n{part.model}[{name}]") for name in DEVICE_FIGURES]
    if part.model in RESISTOR_MODELS:
        figures = [(f"{key}_{name}", f"@n.{path}.nr1[{name}]") for name in RESISTOR_FIGURES]
        return figures + [(f"{key}_{name}", f"@{path}:{RESISTOR_MODELS[part.model]}[{name}]") for name in ("ca", "cp")]
    return [(f"{key}_c", f"@c.{path}.c1[capacitance]")]


def chain_figures(topology):
    """(name, expression) of every figure printed after the first operating point."""
    nodes = {node for stage in topology.stages for node in (stage.input, stage.output, stage.joint)}
    figures = [(f"v_{node}", f"v({node})") for node in sorted(nodes)]
    for part in topology.parts + tuple(p for stage in topology.stages for p in stage.parts):
        figures += _part_figures(part, "xchain.")
    for spiral in topology.spirals:
        for element, kind, quantity in SPIRAL_ELEMENTS:
            figures.append((f"{spiral.name}_{element}", f"@{kind}.{spiral.name}.{element}[{quantity}]"))
    return figures


def probe_figures(topology):
    return [(name, expression) for name, expression, _ in _probe_pairs(topology)]


def _probe_pairs(topology):
    """The drain current of every MOS in every probe copy, beside the figure of the same MOS in the chain."""
    for k, stage in enumerate(topology.stages, 1):
        for drive in SIGNAL_PORTS:
            for part in stage.parts:
                if part.model in MOS_MODELS:
                    device = part.path.split(".", 1)[1]
                    name = f"p{k}{drive}_{_key(device)}_ids"
                    yield name, f"@n.xp{k}{drive}.{device}.n{part.model}[ids]", f"{_key('xchain.' + part.path)}_ids"


def _echo(figures):
    lines = []
    for name, expression in figures:
        lines += [f"let {name} = {expression}", f'echo "{name} = $&{name}"']
    return lines


# Turn the printout into elements


def element(part, figures, prefix="xchain."):
    key = _key(f"{prefix}{part.path}")
    value = {name[len(key) + 1:]: figures[name] for name, _ in _part_figures(part, prefix)}
    if part.model in MOS_MODELS:
        drain, gate = part.nodes
        return Mos(
            name=part.path,
            drain=drain,
            gate=gate,
            gm=value["gm"],
            gds=value["gds"],
            cgg=value["cgg"] + value["cgsol"] + value["cgdol"],
            cgd=value["cgd"] + value["cgdol"],
            cdg=value["cdg"] + value["cgdol"],
            cdd=value["cdd"] + value["cgdol"] + value["cjd"],
            rg=value["rg"],
            ids=value["ids"],
        )
    if part.model in RESISTOR_MODELS:
        # The kit gives the end areas in m2 and perimeters in m, and ca and cp per um2 and per um
        ends = [value["ca"] * value[f"a{k}"] * 1e12 + value["cp"] * value[f"p{k}"] * 1e6 for k in (1, 2)]
        return Resistor(part.path, *part.nodes, r=value["r_dc"], ca=ends[0], cb=ends[1])
    return Capacitor(part.path, *part.nodes, c=value["c"])


@dataclass(frozen=True)
class StageRun:
    elements: tuple
    gain: tuple
    feedback: tuple
    r: float
    load: float
    probe_error: float

    @property
    def gm(self):
        return sum(m.gm for m in self.gain)


@dataclass(frozen=True)
class CornerRun:
    corner: object
    stages: tuple
    parts: tuple
    freq: np.ndarray
    zt: np.ndarray


def simulate_corner(topology, corner, folder, circuits=CIRCUITS, holds=None):
    """Run the deck at one corner and read the stages, the chain's parts and the chain's response.

    Held ports without a given level take the one that the whole front end settles at.
    """
    folder = pathlib.Path(folder)
    holds = dict(holds or {})
    missing = [port for port in topology.held if port not in holds]
    if missing:
        holds.update(front_end_levels(missing, corner, folder / "front_end", circuits))
    log = run_deck(deck_text(topology, corner, circuits, holds), folder)
    return read_corner(topology, corner, log, folder)


def front_end_levels(nets, corner, folder, circuits=CIRCUITS):
    """DC level of each named net of the closed front end, with its photodiode and loads."""
    lines = [
        f"* seitia front end levels, corner {corner.name}",
        model_lines(corner),
        f".include {circuits / 'seitia.sp'}",
        f".include {LOAD_DECK}",
        ".options reltol=1e-4 method=gear",
        "Vdd vdd 0 {vdd}",
        "Iphoto 0 inp dc 0",
        "Cpd inp 0 150f",
        "Xdut inp outp outn vdd 0 seitia",
        "Xloadp outp vdd 0 seitia_next_stage",
        "Xloadn outn vdd 0 seitia_next_stage",
        ".control",
        "set num_threads=1",
        "op",
    ]
    lines += [f'let level_{net} = v(xdut.{net})\necho "level_{net} = $&level_{net}"' for net in nets]
    lines += [".endc", ".end", ""]
    figures = read_figures(run_deck("\n".join(lines), folder), [f"level_{net}" for net in nets])
    return {net: figures[f"level_{net}"] for net in nets}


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
    for name, _, chain_name in _probe_pairs(topology):
        if not math.isclose(figures[name], figures[chain_name], rel_tol=1e-4):
            raise ModelError(f"probe figure {name} is {figures[name]:.6g} A, the chain's {figures[chain_name]:.6g} A")

    # Transpose the probe rows, which run by driven port, into y[port, driven port]
    stages = []
    for k, stage in enumerate(topology.stages):
        elements = tuple(element(part, figures) for part in stage.parts)
        stages.append(stage_run(stage, elements, freq, admittances[k].transpose(1, 0, 2)))

    check_spiral_elements(topology, figures)
    parts = tuple(element(part, figures) for part in topology.parts)
    return CornerRun(corner, tuple(stages), parts, freq, chain[0] + 1j * chain[1])


def stage_run(stage, elements, freq, probe):
    """StageRun with its largest difference from the probe admittance over (in, out, fb), relative to the port admittances."""
    network = Network()
    for item in elements:
        add_element(network, item)
    ports = [stage.input, stage.output, stage.joint]
    error = 0.0
    for point in np.nonzero(freq <= PROBE_TOP_HZ * (1 + 1e-9))[0]:
        y = probe[:, :, point]
        scale = np.sqrt(np.outer(abs(np.diag(y)), abs(np.diag(y))))
        error = max(error, float(np.max(abs(network.port_admittance(ports, freq[point]) - y) / scale)))

    gain = tuple(e for e in elements if e.name in stage.gain)
    feedback = tuple(e for e in elements if e.name in stage.feedback)
    loads = [e for e in elements if isinstance(e, Resistor) and {e.a, e.b} == {stage.output, GROUND}]
    far = ({e.a for e in feedback} | {e.b for e in feedback}) & {stage.input, stage.output}
    return StageRun(elements, gain, feedback, path_resistance(feedback, stage.joint, far.pop()),
                    1 / sum(1 / e.r for e in loads) if loads else math.inf, error)


def path_resistance(resistors, a, b):
    """DC resistance from a to b through `resistors` alone."""
    network = Network()
    for resistor in resistors:
        network.conductance(resistor.a if resistor.a != b else GROUND, resistor.b if resistor.b != b else GROUND, 1 / resistor.r)
    return float(1 / network.port_admittance([a], 0.0)[0, 0].real)


def check_spiral_elements(topology, figures):
    """Raise if seitia_spiral.sp no longer matches the pi model used here."""
    for spiral in topology.spirals:
        for name, value in spiral_values(spiral.inductance).items():
            simulated = figures[f"{spiral.name}_{name}"]
            if not math.isclose(simulated, value, rel_tol=1e-4):
                raise ModelError(f"{spiral.name}.{name} is {simulated:.4g} in ngspice, the model expects {value:.4g}")
