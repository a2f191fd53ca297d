"""Loads on the main chain's nets outside its netlist"""

import pathlib
import re

from seitia.chain_netlist import ModelError, read_subckts

# Wiring of the drawn core, fitted on its extraction (make wiring-fit): fF per um of drain and gate
# width, and per net
DRAIN_FF_PER_UM = 0.04
BLEED_FF_PER_UM = 0.028
GATE_FF_PER_UM = 0.074
NET_FF = 2.1

# Extraction writes each finger as a transistor of its own, which the kit's model gives more gate
# fringe than one many-finger device: fF per um of width, gate to drain and gate to source
SPLIT_NMOS_GD_FF_PER_UM = 0.205
SPLIT_NMOS_GS_FF_PER_UM = 0.19
SPLIT_PMOS_GD_FF_PER_UM = 0.095

# Capacitance that the low-gain and power-down switches will add, fF on each chain's node
# A switch on a 0.5 to 0.7 V node has 0.15 to 0.2 V of overdrive, about 400 Ohm per 100 um at ss, and
# 0.47 fF per um of width on each side when off. The low-gain step needs about 200 um on d1 and d2
# and half that for the shunt between d3m and d3r, power-down puts nothing on inp, and a sleeping
# channel adds about 35 fF to each shared output.
MODE_BUDGET_FF = {"in": 0.0, "d1": 100.0, "d2": 100.0, "d3": 50.0}
MODE_OUTPUT_FF = 35.0

WIRE_MODEL = "cparasitic"
WIDTH = re.compile(r"^(\d+(?:\.\d+)?)u$")


def _width_um(instance):
    text = instance.params.get("w", "")
    match = WIDTH.match(text)
    if not match:
        raise ModelError(f"{instance.name} has no width in um: {text!r}")
    return float(match.group(1))


def _chain_nets(circuits):
    """Main chain net names at the top level, mapped to the chain's own port names."""
    core = read_subckts(circuits / "seitia_core.sp")["seitia_core"]
    chain = read_subckts(circuits / "seitia_chain.sp")["seitia_chain"]
    main = [i for i in core.instances if i.name.lower() == "xmain"]
    if len(main) != 1 or main[0].model != "seitia_chain":
        raise ModelError("seitia_core holds no single Xmain chain")
    return dict(zip(main[0].nodes, chain.ports))


def top_level_loads(circuits):
    """(name, node, node, fF) of each wire load that seitia_open puts on the main chain's nets."""
    circuits = pathlib.Path(circuits)
    nets = dict(_chain_nets(circuits), vss="vss")
    top = read_subckts(circuits / "seitia.sp")["seitia_open"]
    loads = []
    for instance in top.instances:
        if instance.model != WIRE_MODEL or not all(node in nets for node in instance.nodes[:2]):
            continue
        ports = [nets[node] for node in instance.nodes[:2]]
        if all(port in ("vdd", "vss") for port in ports):
            continue
        match = re.fullmatch(r"(\d+(?:\.\d+)?)f", instance.params.get("c", ""))
        if not match:
            raise ModelError(f"{instance.name} has no capacitance in fF")
        loads.append((instance.name, ports[0], ports[1], float(match.group(1))))
    if not loads:
        raise ModelError("seitia_open puts no wire load on the main chain")
    return loads


def drawn_core_loads(circuits):
    """(name, node, node, fF) that the drawn core's extraction adds to the main chain, estimated."""
    chain = read_subckts(pathlib.Path(circuits) / "seitia_chain.sp")["seitia_chain"]
    stages = [i for i in chain.instances if i.model == "seitia_stage"]
    bleeds = {i.nodes[0]: _width_um(i) for i in chain.instances if i.model == "sg13_lv_pmos"}
    if len(stages) != 3:
        raise ModelError(f"seitia_chain holds {len(stages)} stages, not three")
    loads = []
    first_gate = stages[0].nodes[0]
    loads.append(("XEin", first_gate, "vss", GATE_FF_PER_UM * _width_um(stages[0]) + NET_FF))
    for k, stage in enumerate(stages):
        gate, drain, width = stage.nodes[0], stage.nodes[1], _width_um(stage)
        following = GATE_FF_PER_UM * _width_um(stages[k + 1]) if k + 1 < len(stages) else 0.0
        wiring = DRAIN_FF_PER_UM * width + BLEED_FF_PER_UM * bleeds.get(drain, 0.0) + following + NET_FF
        loads.append((f"XE{drain}", drain, "vss", wiring))
        loads.append((f"XSgd{k + 1}", gate, drain, SPLIT_NMOS_GD_FF_PER_UM * width))
        loads.append((f"XSgs{k + 1}", gate, "vss", SPLIT_NMOS_GS_FF_PER_UM * width))
        if drain in bleeds:
            loads.append((f"XSb{k + 1}", drain, "vss", SPLIT_PMOS_GD_FF_PER_UM * bleeds[drain]))
    return loads


def mode_loads(budget=None):
    """(name, node, node, fF) of the modes' budget on the chain's ports."""
    budget = MODE_BUDGET_FF if budget is None else budget
    return [(f"XMode{port}", port, "vss", value) for port, value in budget.items() if value > 0]


def load_chain(circuits, drawn=True, modes=False):
    """Add the top level's loads, the drawn core's unless seitia.sp already carries them, and with
    modes the modes' budget, to the copy of seitia_chain.sp in circuits, and return them."""
    circuits = pathlib.Path(circuits)
    loads = top_level_loads(circuits) + (drawn_core_loads(circuits) if drawn else []) + (mode_loads() if modes else [])
    lines = [f"{name} {a} {b} {WIRE_MODEL} c={value:.3f}f" for name, a, b, value in loads]
    path = circuits / "seitia_chain.sp"
    text, count = re.subn(r"^\.ends seitia_chain", "\n".join(lines) + "\n.ends seitia_chain", path.read_text(),
                          flags=re.MULTILINE | re.IGNORECASE)
    if count != 1:
        raise ModelError("seitia_chain.sp has no single .ends seitia_chain")
    path.write_text(text)
    return loads
