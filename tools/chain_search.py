"""Chain sizing search with derived spirals

    python3 tools/chain_search.py START.json GENERATIONS OUT.json [--derive first|all] [--layout] [--modes] [--workers N] [--seed S]

A sizing file names, for each of the three stages, the device width, load and feedback resistances,
the density that the bias holds the stage devices at, and the density of the bleeds at the lowest
headroom, and the spirals of stages 2 and 3, which are used where a stage has no derived spiral.
Each candidate is written into a copy of circuits/. With --layout the drawn core's estimated wiring
is added to each signal net, and with --modes the modes' capacitance budget. Its spirals are derived
by the chain model at tt, and the whole front end is simulated at every corner of signoff/seitia.toml
and at the crossing ff_cold_wcs. The score is the least
transimpedance over the configuration's corners, with penalties for bandwidth, peaking, noise,
supply current at tt and a stage left without a derived spiral.
"""

import argparse
import json
import math
import re
import shutil
import sys
import tempfile
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seitia import chain_deck, chain_model, core_loads, corners, measure, opread  # noqa: E402
from seitia.chain_netlist import read_topology  # noqa: E402

CIRCUITS = ROOT / "circuits"
STAGES = 3
STAGE_FIELDS = ("width_um", "load_ohm", "feedback_ohm")
DENSITY_FIELD = "density_ua_per_um"
BLEED_FIELD = "bleed_density_ua_per_um"
SPIRAL_FIELDS = ("spiral_2_nh", "spiral_3_nh")
GLOBAL_FIELDS = (DENSITY_FIELD, BLEED_FIELD, *SPIRAL_FIELDS)
BOUNDS = {
    "width_um": (10.0, 300.0),
    "load_ohm": (100.0, 3000.0),
    "feedback_ohm": (60.0, 5000.0),
    DENSITY_FIELD: (8.0, 40.0),
    BLEED_FIELD: (10.0, 45.0),
    "spiral_2_nh": (0.3, 5.0),
    "spiral_3_nh": (0.3, 5.0),
}

# Judged figures
BANDWIDTH_MIN_GHZ = 4.3
BANDWIDTH_WEIGHT_DB = 10.0
TRANSIMPEDANCE_FLOOR_DB = None
PEAKING_MAX_DB = 1.0
NOISE_MAX_UA = 1.8
CURRENT_MAX_MA = 16.4
MISSING_SPIRAL_DB = 20.0

# Sizing rules
RSIL_SHARE = 0.15
# Stage 3's rsil is narrow, because its body capacitance lands on d3
RSIL_WIDTHS = (2.0, 2.0, 1.0)
FINGER_UM = 2.5
BLEED_HEADROOM_V = 0.38
SMALL_SPIRAL_NH = 0.3
# The bias copy at 16 times its mirror's density needs 1.70 times the first bias's resistor, so the
# law fitted on that bias keeps its exponent and takes today's reference at 23.3 uA/um
REFERENCE_OHM = 1619.0
REFERENCE_DENSITY_UA = 19.4
DENSITY_EXPONENT = 0.63
# Share of the reference, at tt, in rhigh (XRH) rather than rppd (XRB)
RHIGH_SHARE = 0.5

# Search
POPULATION = 12
PARENTS = 6


# Read and write sizings

class SizingError(ValueError):
    """A sizing file that is missing a field or holds something other than positive numbers."""


def _positive(value, label):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{label} must be a positive number, not {value!r}")
    return float(value)


def read_sizing(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict) or set(data) != {"stages", *GLOBAL_FIELDS}:
        raise SizingError(f"{path} must hold exactly stages, {' and '.join(GLOBAL_FIELDS)}")
    stages = data["stages"]
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise SizingError(f"{path} must hold {STAGES} stages")
    sizing = {"stages": [], **{name: _positive(data[name], name) for name in GLOBAL_FIELDS}}
    for k, stage in enumerate(stages, 1):
        if not isinstance(stage, dict) or set(stage) != set(STAGE_FIELDS):
            raise SizingError(f"stage {k} must hold exactly {', '.join(STAGE_FIELDS)}")
        sizing["stages"].append({name: _positive(stage[name], f"stage {k} {name}") for name in STAGE_FIELDS})
    return sizing


def write_sizing(path, sizing):
    Path(path).write_text(json.dumps(sizing, indent=2) + "\n")


def to_vector(sizing):
    """Widths, loads and feedbacks, each for stages 1 to 3, then the two densities and two spirals."""
    values = [stage[name] for name in STAGE_FIELDS for stage in sizing["stages"]]
    return np.array(values + [sizing[name] for name in GLOBAL_FIELDS])


def from_vector(vector):
    stages = [{name: float(vector[i * STAGES + k]) for i, name in enumerate(STAGE_FIELDS)} for k in range(STAGES)]
    count = len(STAGE_FIELDS) * STAGES
    return {"stages": stages, **{name: float(vector[count + i]) for i, name in enumerate(GLOBAL_FIELDS)}}


def bounds():
    names = [name for name in STAGE_FIELDS for _ in range(STAGES)] + list(GLOBAL_FIELDS)
    return np.array([BOUNDS[name][0] for name in names]), np.array([BOUNDS[name][1] for name in names])


# Size the kit's resistors and devices

def rppd_length(ohm, width):
    return (ohm - 2 * 35 / width) / 260 * (width + 0.006)


def rhigh_length(ohm, width):
    return (ohm - 2 * 80 / width) / 1360 * (width - 0.08)


def rsil_length(ohm, width):
    return max(0.5, (ohm - 2 * 4.5 / width) / 7 * (width + 0.01))


def junctions(width, fingers):
    finger = width / fingers
    return (f"as={finger * (2 * 0.34 + (fingers - 2) / 2 * 0.38):.4g}p ad={finger * fingers * 0.38 / 2:.4g}p "
            f"ps={2 * (finger * (2 + (fingers - 2) / 2) + 2 * 0.34 + (fingers - 2) / 2 * 0.38):.4g}u "
            f"pd={(finger + 0.38) * fingers:.4g}u")


def even_fingers(width, finger):
    return max(2, 2 * round(width / finger / 2))


def stage_line(k, stage):
    width, load, feedback = stage["width_um"], stage["load_ohm"], stage["feedback_ohm"]
    load_width = max(1.0, round(width / 25, 1))
    ports = ("in d1 f1", "d1 d2 f2", "d2 d3 f3")[k]
    return (f"X{k + 1} {ports} vdd vss seitia_stage w={width:.2f}u ng={even_fingers(width, FINGER_UM)} "
            f"rlw={load_width:g}u rll={rppd_length(load, load_width):.3f}u rfw={RSIL_WIDTHS[k]:g}u "
            f"rfl={rsil_length(feedback * RSIL_SHARE, RSIL_WIDTHS[k]):.3f}u rpw=2u rpl={rppd_length(feedback * (1 - RSIL_SHARE), 2.0):.3f}u")


def bleed_width(stage, density, bleed_density):
    """Width that carries, at the lowest headroom, the current that the load cannot."""
    current = max(0.0, density * 1e-6 * stage["width_um"] - BLEED_HEADROOM_V / (1.1 * stage["load_ohm"]))
    return max(2.0, round(current / (bleed_density * 1e-6), 1))


def add_layout_estimates(folder):
    """Put the drawn core's estimated wiring and finger fringe on both chains in seitia_open."""
    path = Path(folder) / "seitia.sp"
    text = path.read_text()

    def node(net, side):
        if net == "vss":
            return "vss"
        return {"in": "inp" if side == "m" else "inr"}.get(net, f"{net}{side}")

    lines = [f"{name}{side} {node(a, side)} {node(b, side)} cparasitic c={value:.2f}f"
             for name, a, b, value in core_loads.drawn_core_loads(folder) for side in "mr"]
    text, count = re.subn(r"^\.ends seitia_open", "\n".join(lines) + "\n.ends seitia_open", text, flags=re.M)
    if count != 1:
        raise SizingError("seitia.sp has no single seitia_open")
    path.write_text(text)


def add_mode_budget(folder, budget=None, output_ff=None):
    """Put the modes' capacitance budget (core_loads' unless given) on both chains and on the outputs
    in seitia_open."""
    path = Path(folder) / "seitia.sp"
    output_ff = core_loads.MODE_OUTPUT_FF if output_ff is None else output_ff
    lines = [f"{name}{side} {'inp' if side == 'm' else 'inr'} vss cparasitic c={value:.2f}f" if port == "in"
             else f"{name}{side} {port}{side} vss cparasitic c={value:.2f}f"
             for name, port, _, value in core_loads.mode_loads(budget) for side in "mr"]
    if output_ff > 0:
        lines += [f"XModeout{side} out{side} vss cparasitic c={output_ff:.2f}f" for side in "pn"]
    text, count = re.subn(r"^\.ends seitia_open", "\n".join(lines) + "\n.ends seitia_open", path.read_text(), flags=re.M)
    if count != 1:
        raise SizingError("seitia.sp has no single seitia_open")
    path.write_text(text)


def reference_ohm(density):
    return REFERENCE_OHM * (REFERENCE_DENSITY_UA / density) ** DENSITY_EXPONENT


def write_circuits(folder, sizing):
    """A copy of circuits/ with the sizing written into the chain and the bias."""
    folder = Path(folder)
    shutil.copytree(CIRCUITS, folder, dirs_exist_ok=True)
    chain = (folder / "seitia_chain.sp").read_text()
    density = sizing[DENSITY_FIELD]
    for k, stage in enumerate(sizing["stages"]):
        chain, count = re.subn(rf"^X{k + 1} .* seitia_stage .*$", stage_line(k, stage), chain, flags=re.M)
        if count != 1:
            raise SizingError(f"seitia_chain.sp has no single stage X{k + 1}")
    for k in range(2):
        width = bleed_width(sizing["stages"][k], density, sizing[BLEED_FIELD])
        fingers = even_fingers(width, 5.0)
        line = f"XB{k + 1} d{k + 1} vb{k + 1} vdd vdd sg13_lv_pmos w={width:g}u l=0.13u ng={fingers} {junctions(width, fingers)}"
        chain, count = re.subn(rf"^XB{k + 1} d{k + 1} vb{k + 1} vdd vdd sg13_lv_pmos [^$\n]*?(?= \$|$)", line, chain, flags=re.M)
        if count != 1:
            raise SizingError(f"seitia_chain.sp has no single bleed XB{k + 1}")
    (folder / "seitia_chain.sp").write_text(chain)
    bias = (folder / "seitia_bias.sp").read_text()
    reference = reference_ohm(density)
    for name, pattern, width, length in (
            ("XRB", "nr vss vss rppd", 2.0, rppd_length((1 - RHIGH_SHARE) * reference, 2.0)),
            ("XRH", "ns nr vss rhigh", 4.0, rhigh_length(RHIGH_SHARE * reference, 4.0))):
        bias, count = re.subn(rf"^{name} {pattern} w=\S+ l=\S+", f"{name} {pattern} w={width:g}u l={length:.3f}u", bias, flags=re.M)
        if count != 1:
            raise SizingError(f"seitia_bias.sp has no single {name}")
    (folder / "seitia_bias.sp").write_text(bias)


def set_spirals(folder, inductances):
    path = Path(folder) / "seitia.sp"
    text = path.read_text()
    for k, value in enumerate(inductances, 1):
        for side in "mr":
            text, count = re.subn(rf"^(XL{k}{side} \S+ \S+ \S+ seitia_spiral l=)\S+", rf"\g<1>{value * 1e9:.4f}n", text, flags=re.M)
            if count != 1:
                raise SizingError(f"seitia.sp has no single XL{k}{side}")
    path.write_text(text)


# Judge one candidate

def derive_spirals(folder, work, mode, sizing):
    """The chain model's derived spirals at tt, with the sizing's own spiral where a stage has none.

    The chain is loaded as make inductors loads it, from a copy, so that the front end's own runs
    keep seitia_chain.sp as it is. With --layout the drawn core's estimate is already in seitia.sp.
    """
    loaded = Path(work) / "circuits"
    shutil.copytree(folder, loaded)
    core_loads.load_chain(loaded, drawn=False)
    topology = read_topology(loaded)
    run = chain_deck.simulate_corner(topology, corners.read_corners()["tt"], Path(work), loaded)
    derivations = chain_model.derive_inductances(topology, run, estimates=False)
    chosen = [SMALL_SPIRAL_NH] + [sizing[name] for name in SPIRAL_FIELDS]
    spirals, missing = [], 0
    for k, derivation in enumerate(derivations):
        if derivation.final is not None:
            spirals.append(derivation.final)
        else:
            spirals.append(chosen[k] * 1e-9)
            missing += 1 if (mode == "all" or k == 0) else 0
    return spirals, missing


def deck(folder, corner):
    return "\n".join([
        "seitia chain search",
        corners.kit_header(corner),
        corners.spice_options(),
        f".include {folder}/seitia.sp",
        f".include {ROOT}/benches/load.sp",
        "Iphoto 0 inp dc 0 ac 1", "Cpd inp 0 150f",
        "Xdut inp outp outn vdd 0 seitia",
        "Xloadp outp vdd 0 seitia_next_stage", "Xloadn outn vdd 0 seitia_next_stage",
        "Vdd vdd 0 {vdd}",
        ".control", "set num_threads=1", "op",
        "let supply_ma = -i(vdd) * 1000", 'echo "supply_ma = $&supply_ma"',
        "ac dec 40 1meg 30g", "let zt_db = db(v(outp) - v(outn))", "wrdata ac.dat zt_db",
        "noise v(outp, outn) Iphoto dec 20 1meg 5g", "setplot noise1", "wrdata noise.dat onoise_spectrum",
        ".endc", ".end", ""])


def corner_figures(folder, corner, work):
    log = opread.run_deck(deck(folder, corner), work)
    current = opread.read_figures(log, ["supply_ma"])["supply_ma"]
    freq, (zt_db,) = measure.read_wrdata(Path(work) / "ac.dat", 1)
    zt = measure.value_at(freq, zt_db, measure.MIDBAND_HZ)
    noise_freq, (density,) = measure.read_wrdata(Path(work) / "noise.dat", 1)
    noise_ua = measure.integrate_noise(noise_freq, density, 1e6, 4e9) / 10 ** (zt / 20) * 1e6
    return {"zt_dbohm": zt, "bw_ghz": measure.bandwidth(freq, zt_db) / 1e9, "peaking_db": measure.peaking(freq, zt_db),
            "supply_ma": current, "noise_ua": noise_ua}


def judged_corners(locked=False):
    """Corners whose transimpedance is judged, and the others that are simulated beside them."""
    table = corners.read_corners()
    judged = corners.read_corners(ROOT / "signoff" / "seitia.limits.toml") if locked else table
    extra = [c for c in table.values() if c.name not in judged] + [c for c in corners.crossings(table) if c.name not in table]
    return [table[name] for name in judged], extra


def evaluate(job):
    vector, mode, layout, locked, modes, label = job
    sizing = from_vector(vector)
    with tempfile.TemporaryDirectory(prefix=f"chain_search_{label}_") as folder:
        folder = Path(folder)
        try:
            write_circuits(folder / "circuits", sizing)
            if layout:
                add_layout_estimates(folder / "circuits")
            if modes:
                add_mode_budget(folder / "circuits")
            set_spirals(folder / "circuits", [SMALL_SPIRAL_NH * 1e-9] + [sizing[name] * 1e-9 for name in SPIRAL_FIELDS])
            spirals, missing = derive_spirals(folder / "circuits", folder / "derive", mode, sizing)
            set_spirals(folder / "circuits", spirals)
            configured, extra = judged_corners(locked)
            figures = {c.name: corner_figures(folder / "circuits", c, folder / c.name) for c in configured + extra}
        except (opread.SimulationError, measure.MeasureError, SizingError, ValueError) as error:
            return {"sizing": sizing, "error": str(error)}
    return {"sizing": sizing, "spirals_nh": [s * 1e9 for s in spirals], "missing": missing, "figures": figures,
            "configured": [c.name for c in configured]}


def score(result):
    if "error" in result:
        return -math.inf
    figures = result["figures"]
    configured = [figures[name] for name in result["configured"]]
    everything = list(figures.values())
    worst = min(f["zt_dbohm"] for f in configured)
    bandwidth = min(f["bw_ghz"] for f in everything)
    peaking = max(f["peaking_db"] for f in everything)
    noise = max(f["noise_ua"] for f in everything)
    current = figures["tt"]["supply_ma"]
    if TRANSIMPEDANCE_FLOOR_DB is not None:
        # Hold the transimpedance at its floor and widen the band as far as the rest allows
        worst = 10 * min(bandwidth, BANDWIDTH_MIN_GHZ) - 10 * max(0, TRANSIMPEDANCE_FLOOR_DB - worst)
    return (worst - BANDWIDTH_WEIGHT_DB * max(0, BANDWIDTH_MIN_GHZ - bandwidth) - 10 * max(0, peaking - PEAKING_MAX_DB)
            - 10 * max(0, noise - NOISE_MAX_UA) - 3 * max(0, current - CURRENT_MAX_MA) - MISSING_SPIRAL_DB * result["missing"])


def summary(result):
    if "error" in result:
        return f"failed: {result['error']}"
    figures = result["figures"]
    worst = min(result["configured"], key=lambda name: figures[name]["zt_dbohm"])
    return (f"{figures[worst]['zt_dbohm']:.2f} dBOhm at {worst}, bandwidth {min(f['bw_ghz'] for f in figures.values()):.2f} GHz, "
            f"spirals {', '.join(f'{s:.2f}' for s in result['spirals_nh'])} nH, {result['missing']} missing")


# Search

def set_bandwidth(least_ghz, weight_db, floor_db=None):
    global BANDWIDTH_MIN_GHZ, BANDWIDTH_WEIGHT_DB, TRANSIMPEDANCE_FLOOR_DB
    BANDWIDTH_MIN_GHZ, BANDWIDTH_WEIGHT_DB, TRANSIMPEDANCE_FLOOR_DB = least_ghz, weight_db, floor_db


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the chain sizes with derived spirals.")
    parser.add_argument("start", type=Path)
    parser.add_argument("generations", type=int)
    parser.add_argument("out", type=Path)
    parser.add_argument("--derive", choices=("first", "all"), default="first", help="stages that must have a derived spiral")
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--step", type=float, default=0.08, help="starting step, in natural log of each size")
    parser.add_argument("--layout", action="store_true", help="add the drawn core's estimated wiring to each net")
    parser.add_argument("--modes", action="store_true", help="add the modes' capacitance budget to the chains and outputs")
    parser.add_argument("--locked", action="store_true", help="judge the transimpedance at the locked corners alone")
    parser.add_argument("--bandwidth", type=float, default=BANDWIDTH_MIN_GHZ, help="least bandwidth at any corner, GHz")
    parser.add_argument("--bandwidth-weight", type=float, default=BANDWIDTH_WEIGHT_DB, help="penalty per GHz short, dB")
    parser.add_argument("--floor", type=float, help="hold the transimpedance at this floor, dBOhm, and widen the band instead")
    args = parser.parse_args(argv)
    set_bandwidth(args.bandwidth, args.bandwidth_weight, args.floor)

    low, high = np.log(bounds()[0]), np.log(bounds()[1])
    mean = np.clip(np.log(to_vector(read_sizing(args.start))), low, high)
    rng = np.random.default_rng(args.seed)
    weights = np.log(PARENTS + 0.5) - np.log(np.arange(1, PARENTS + 1))
    weights /= weights.sum()
    spread = np.ones(mean.size)
    step = args.step
    best = (-math.inf, None)
    with ProcessPoolExecutor(args.workers) as pool:
        for generation in range(args.generations):
            draws = rng.standard_normal((POPULATION, mean.size))
            draws[0] = 0
            points = np.clip(mean + step * np.sqrt(spread) * draws, low, high)
            results = list(pool.map(evaluate, [(np.exp(p), args.derive, args.layout, args.locked, args.modes, f"{generation}_{i}") for i, p in enumerate(points)]))
            scores = np.array([score(r) for r in results])
            order = np.argsort(-scores)
            if scores[order[0]] > best[0]:
                best = (scores[order[0]], results[order[0]])
                write_sizing(args.out, best[1]["sizing"])
            print(f"chain search: generation {generation}, best {best[0]:.2f}: {summary(best[1])}", flush=True)
            chosen = points[order[:PARENTS]]
            spread = 0.8 * spread + 0.2 * (weights @ ((chosen - mean) / step) ** 2)
            mean = weights @ chosen
            step = max(0.02, step * 0.985)
    return 0 if best[1] is not None and "error" not in best[1] else 1


if __name__ == "__main__":
    sys.exit(main())
