"""seitia chain netlists"""

import pathlib
from dataclasses import dataclass

from seitia.opread import read_subckts, spice_number
from seitia.stage_model import GROUND, ModelError

ROOT = pathlib.Path(__file__).resolve().parents[1]
CIRCUITS = ROOT / "circuits"

SUPPLIES = ("vdd", "vss")
SIGNAL_PORTS = ("in", "out", "fb")
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
RESISTOR_MODELS = {"rsil": "rmod_rsil", "rppd": "res_rppd", "rhigh": "rmod_rhigh"}
WIRE_MODEL = "cparasitic"


@dataclass(frozen=True)
class Part:
    """One device, named by its path below the chain. Nodes are drain and gate for a MOS, both ends otherwise."""

    path: str
    model: str
    nodes: tuple


@dataclass(frozen=True)
class Stage:
    name: str
    input: str
    output: str
    joint: str
    params: str
    wiring: tuple
    parts: tuple
    gain: tuple
    feedback: tuple


@dataclass(frozen=True)
class Spiral:
    name: str
    inductance: float
    a: str
    b: str


@dataclass(frozen=True)
class Topology:
    ports: tuple
    held: tuple
    stage_ports: tuple
    stages: tuple
    parts: tuple
    spirals: tuple
    facings: tuple

    @property
    def input(self):
        return self.stages[0].input

    @property
    def output(self):
        return self.stages[-1].output


def read_topology(circuits=CIRCUITS):
    """The main chain as the netlists in `circuits` describe it."""
    circuits = pathlib.Path(circuits)
    chain = read_subckts(circuits / "seitia_chain.sp")["seitia_chain"]
    cell = read_subckts(circuits / "seitia_stage.sp")["seitia_stage"]
    if not set(SIGNAL_PORTS + SUPPLIES) <= set(cell.ports):
        raise ModelError(f"seitia_stage needs the ports {' '.join(SIGNAL_PORTS + SUPPLIES)}")

    # Find the chain ports held at AC ground
    instances = [i for i in chain.instances if i.model == "seitia_stage"]
    signals = {node for i in instances for port, node in zip(cell.ports, i.nodes) if port in SIGNAL_PORTS}
    held = tuple(p for p in chain.ports if p not in SUPPLIES and p not in signals)
    grounded = set(SUPPLIES) | set(held) | {GROUND}

    # Read the stages and the chain's own parts
    stages, parts = {}, []
    for instance in chain.instances:
        if instance.model == "seitia_stage":
            stage = read_stage(cell, instance, grounded)
            stages[stage.input] = stage
        else:
            part = read_part(instance.name, instance, [_ground(n, grounded) for n in instance.nodes])
            if part:
                parts.append(part)

    # Follow the cascade from the chain input
    ordered = []
    node = chain.ports[0]
    while node in stages:
        ordered.append(stages.pop(node))
        node = ordered[-1].output
    if not ordered or stages:
        raise ModelError("seitia_chain is not one cascade of stages from its first port")

    spirals, facings = read_spirals(circuits, chain, ordered)
    for stage, facing in zip(ordered, facings):
        far = stage.output if facing == "input" else stage.input
        if far not in {n for path in stage.feedback for n in _part(stage, path).nodes}:
            raise ModelError(f"the feedback resistors of {stage.name} do not reach {far}")
    return Topology(tuple(chain.ports), held, tuple(cell.ports), tuple(ordered), tuple(parts), spirals, facings)


def _ground(node, grounded):
    return GROUND if node in grounded else node


def _part(stage, path):
    return next(part for part in stage.parts if part.path == path)


def read_stage(cell, instance, grounded):
    ports = dict(zip(cell.ports, instance.nodes))
    for port, node in ports.items():
        if port not in SIGNAL_PORTS and node not in grounded:
            raise ModelError(f"port {port} of {instance.name} must reach a chain port held at AC ground, not {node}")

    # Name the inner nodes below the stage
    def node_of(node):
        return _ground(ports[node], grounded) if node in ports else f"{instance.name}.{node}"

    parts = []
    for device in cell.instances:
        part = read_part(f"{instance.name}.{device.name}", device, [node_of(n) for n in device.nodes])
        if part:
            parts.append(part)
    input, output, joint = (ports[p] for p in SIGNAL_PORTS)

    # Sort out the gain devices and the feedback path
    gain = tuple(p.path for p in parts if p.model in MOS_MODELS and p.nodes == (output, input))
    if not gain:
        raise ModelError(f"{instance.name} has no MOS from its input to its output")
    feedback = _feedback(parts, joint)
    if input in feedback[1] and output in feedback[1]:
        raise ModelError(f"the feedback resistors of {instance.name} join its input and output without the spiral")
    params = " ".join(f"{key}={value}" for key, value in instance.params.items())
    return Stage(instance.name, input, output, joint, params, tuple(instance.nodes), tuple(parts), gain, feedback[0])


def _feedback(parts, joint):
    """Resistors joined to the joint through resistors that stay off AC ground, and the nodes they reach."""
    resistors = [p for p in parts if p.model in RESISTOR_MODELS and GROUND not in p.nodes]
    reached, chosen = {joint}, []
    grown = True
    while grown:
        grown = False
        for part in resistors:
            if part.path not in chosen and reached & set(part.nodes):
                chosen.append(part.path)
                reached |= set(part.nodes)
                grown = True
    return tuple(chosen), reached


def read_part(path, instance, nodes):
    """A Part for one netlist instance with its nodes already named, or None if it sits on AC ground."""
    if all(node == GROUND for node in nodes):
        return None
    if "m" in instance.params and spice_number(instance.params["m"]) != 1:
        raise ModelError(f"{path} has m={instance.params['m']}, which the chain model does not take")
    if instance.model in MOS_MODELS:
        drain, gate, source, bulk = nodes
        if source != GROUND or bulk != GROUND:
            raise ModelError(f"{path} needs its source and bulk at AC ground for the chain model")
        return Part(path, instance.model, (drain, gate))
    if instance.model in RESISTOR_MODELS:
        if nodes[2] != GROUND:
            raise ModelError(f"{path} needs its body at AC ground for the chain model")
        return Part(path, instance.model, tuple(nodes[:2]))
    if instance.model == WIRE_MODEL:
        return Part(path, instance.model, tuple(nodes))
    raise ModelError(f"the chain model does not know {path} ({instance.model})")


def read_spirals(circuits, chain, stages):
    """The spiral of each main stage in chain node names, and which node it faces besides the joint."""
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

    # Match each main spiral to the stage whose joint it meets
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
            facing = {frozenset((stage.joint, stage.input)): "input", frozenset((stage.joint, stage.output)): "drain"}
            if frozenset(ports) in facing:
                if index in found:
                    raise ModelError(f"stage {index + 1} has two main spirals")
                spiral = Spiral(instance.name, spice_number(instance.params["l"]), ports[0], ports[1])
                found[index] = (spiral, facing[frozenset(ports)])
    if sorted(found) != list(range(len(stages))):
        raise ModelError("every main stage needs one spiral from its fb node to its input or its drain")
    return tuple(found[k][0] for k in range(len(stages))), tuple(found[k][1] for k in range(len(stages)))
