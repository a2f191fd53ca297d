"""Local search over the chain sizes, on the whole front end at every corner.

    python3 tools/chain_search.py START.json GENERATIONS OUT.json [--workers N]

A sizing file holds, for each of the three stages, the device width, load and feedback resistances
and spiral, each under its name and unit, and the rhigh-to-rsil ratio of the feedback resistors.
The score is the least transimpedance over the corners of signoff/seitia.toml, with penalties for
bandwidth, peaking, bandwidth ratio and supply current.
"""

import argparse
import json
import math
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seitia import corners  # noqa: E402

CIRCUITS = ROOT / "circuits"
STAGE_FIELDS = ("width_um", "load_ohm", "feedback_ohm", "spiral_nh")
RATIO_FIELD = "feedback_rhigh_to_rsil"
STAGES = 3
BOUNDS = {
    "width_um": [(10, 150), (10, 120), (10, 120)],
    "load_ohm": [(100, 800), (150, 1000), (150, 1500)],
    "feedback_ohm": [(100, 800), (100, 2000), (100, 2000)],
    "spiral_nh": [(0.3, 5), (0.3, 5), (0.3, 5)],
    RATIO_FIELD: [(0.05, 2.5)],
}
BANDWIDTH_MIN_GHZ = 4.25
CURRENT_MAX_MA = 16.2
PER_DECK = 4
POPULATION = 40


# Read and write sizings

class SizingError(ValueError):
    """A sizing file that is missing a field or holds something other than positive numbers."""


def read_sizing(path):
    try:
        data = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise SizingError(f"cannot read {path}: {error}") from error
    if not isinstance(data, dict) or set(data) != {"stages", RATIO_FIELD}:
        raise SizingError(f"{path} must hold exactly stages and {RATIO_FIELD}")
    stages = data["stages"]
    if not isinstance(stages, list) or len(stages) != STAGES:
        raise SizingError(f"{path} must hold {STAGES} stages")
    for number, stage in enumerate(stages, 1):
        if not isinstance(stage, dict) or set(stage) != set(STAGE_FIELDS):
            raise SizingError(f"stage {number} in {path} must hold exactly {', '.join(STAGE_FIELDS)}")
        for name in STAGE_FIELDS:
            _check_value(path, f"stage {number} {name}", stage[name])
    _check_value(path, RATIO_FIELD, data[RATIO_FIELD])
    return data


def _check_value(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} in {path} is not a positive number: {value!r}")


def write_sizing(path, sizing):
    Path(path).write_text(json.dumps(sizing, indent=2) + "\n")


def to_vector(sizing):
    values = [stage[name] for name in STAGE_FIELDS for stage in sizing["stages"]]
    return np.array(values + [sizing[RATIO_FIELD]], dtype=float)


def from_vector(vector):
    stages = [{name: float(vector[k * STAGES + n]) for k, name in enumerate(STAGE_FIELDS)} for n in range(STAGES)]
    return {"stages": stages, RATIO_FIELD: float(vector[-1])}


def bounds():
    pairs = [pair for name in STAGE_FIELDS for pair in BOUNDS[name]] + BOUNDS[RATIO_FIELD]
    return np.array(pairs, dtype=float).T


# Size the kit's resistors

def rsil_length(ohm, width=2.0):
    return max(0.5, (ohm - 9 / width) * (width + 0.01) / 7)


def rppd_size(ohm, current):
    width = max(1.0, current * 1e3 / 0.4)
    return width, max(0.5, (ohm - 70 / width) * (width + 0.006) / 260)


def rhigh_size(ohm):
    for width in np.arange(1.0, 40.0, 0.5):
        length = (ohm - 160 / width) * (width - 0.04) / 1360
        if length >= 0.6:
            return width, length
    return 40.0, max(0.5, (ohm - 4) * 39.96 / 1360)


# Write the decks

def header(corner):
    lines = ["chain search", corners.kit_header(corner).rstrip(), corners.spice_options()]
    lines += [f".include {CIRCUITS / name}.sp" for name in
              ("seitia_stage", "seitia_bias", "seitia_spiral", "seitia_offset_loop", "seitia_buffer")]
    lines += [
        f".include {ROOT / 'benches/load.sp'}",
        ".subckt shorted_spiral a b sub l=3n",
        ".param k={l/3n}",
        "Vshort a b 0",
        "Coxa a na {100f*k}", "Rsia na sub {1k/k}", "Csia na sub {2f*k}",
        "Coxb b nb {100f*k}", "Rsib nb sub {1k/k}", "Csib nb sub {2f*k}",
        ".ends",
        "Vdd vdd 0 {vdd}",
    ]
    return "\n".join(lines) + "\n"


def chain(prefix, sizing, first, shorted, supply):
    ratio = sizing[RATIO_FIELD]
    nodes = [first] + [f"{prefix}d{i}" for i in (1, 2, 3)]
    text = ""
    for i, stage in enumerate(sizing["stages"]):
        width, load, feedback = stage["width_um"], stage["load_ohm"], stage["feedback_ohm"]
        fingers = max(2, int(round(width / 2.5 / 2)) * 2)
        load_w, load_l = rppd_size(load, 0.5 / load)
        high_w, high_l = rhigh_size(feedback * ratio / (1 + ratio))
        text += (f"X{prefix}s{i} {nodes[i]} {nodes[i + 1]} {prefix}f{i} {supply} 0 seitia_stage w={width:.2f}u "
                 f"ng={fingers} rlw={load_w:.2f}u rll={load_l:.2f}u rfw=2u "
                 f"rfl={rsil_length(feedback / (1 + ratio)):.2f}u rhw={high_w:.2f}u rhl={high_l:.2f}u\n")
        spiral = "shorted_spiral" if shorted else "seitia_spiral"
        text += f"X{prefix}l{i} {prefix}f{i} {nodes[i]} 0 {spiral} l={stage['spiral_nh']:.3f}n\n"
    for node in nodes + [f"{prefix}f{i}" for i in range(3)]:
        text += f"X{prefix}w{node} {node} 0 cparasitic c=10f\n"
    return text


def front_end(k, sizing, shorted):
    supply = f"vdd{k}"
    text = f"I{k} 0 inp{k} dc 0 ac 1\nCpd{k} inp{k} 0 150f\nV{supply} {supply} vdd 0\n"
    text += chain(f"m{k}_", sizing, f"inp{k}", shorted, supply) + chain(f"r{k}_", sizing, f"inr{k}", shorted, supply)
    text += f"XCd{k} inr{k} 0 cap_cmim w=10u l=10u\nXb{k} vbn{k} {supply} 0 seitia_bias\n"
    text += (f"Xlp{k} m{k}_d3 r{k}_d3 inp{k} inr{k} op{k} on{k} gbp{k} gbn{k} ota{k} ota{k} sota{k} sota{k} "
             f"vbn{k} {supply} 0 seitia_offset_loop\n")
    text += f"Xbf{k} m{k}_d3 r{k}_d3 op{k} on{k} gbp{k} gbn{k} vbn{k} {supply} 0 seitia_buffer\n"
    text += f"Xlpp{k} op{k} vdd 0 seitia_next_stage\nXlpn{k} on{k} vdd 0 seitia_next_stage\n"
    return text


# Simulate

def simulate(sizings, corner, shorted, folder):
    count = len(sizings)
    deck = header(corner) + "".join(front_end(k, s, shorted) for k, s in enumerate(sizings))
    fd, name = tempfile.mkstemp(suffix=".sp", dir=folder)
    os.close(fd)
    data = name + ".dat"
    vectors = " ".join(f"db(v(op{k})-v(on{k}))" for k in range(count))
    deck += ".control\nset num_threads=1\nop\n" + "".join(f"print i(vvdd{k})\n" for k in range(count))
    deck += f"ac dec 25 1e7 3e10\nwrdata {data} {vectors}\n.endc\n.end\n"
    Path(name).write_text(deck)
    environment = dict(os.environ, PDK=corner.kit)
    result = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder, env=environment)
    if result.returncode != 0 or not Path(data).exists():
        raise RuntimeError(f"ngspice failed at {corner.name}: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    table = np.loadtxt(data)
    currents = np.full(count, np.nan)
    for line in result.stdout.splitlines():
        if line.startswith("i(vvdd"):
            currents[int(line[6:line.index(")")])] = -float(line.split("=")[1])
    if np.isnan(currents).any():
        raise RuntimeError(f"a supply current is missing at {corner.name}")
    return table[:, 0], table[:, 1::2].T, currents


def figures(freq, db):
    midband = np.interp(8, np.log10(freq), db)
    above = freq >= 1e8
    below = np.nonzero(db[above] <= midband - 3)[0]
    if below.size == 0 or below[0] == 0:
        raise RuntimeError("no -3 dB crossing")
    k, f, d = below[0], freq[above], db[above] - (midband - 3)
    bandwidth = 10 ** (np.log10(f[k - 1]) + (np.log10(f[k]) - np.log10(f[k - 1])) * d[k - 1] / (d[k - 1] - d[k]))
    window = (freq >= 1e8) & (freq <= 2e10)
    return midband, bandwidth / 1e9, max(0.0, db[window].max() - midband)


def evaluate(vectors, corner_set, folder, workers):
    sizings = [from_vector(vector) for vector in vectors]
    cases = [(name, False) for name in corner_set] + [("tt", True)]
    groups = [list(range(i, min(i + PER_DECK, len(sizings)))) for i in range(0, len(sizings), PER_DECK)]
    jobs = [(name, shorted, group) for name, shorted in cases for group in groups]
    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(
            lambda job: simulate([sizings[i] for i in job[2]], corner_set[job[0]], job[1], folder), jobs))
    scored = [{} for _ in sizings]
    for (name, shorted, group), (freq, db, currents) in zip(jobs, results):
        for n, k in enumerate(group):
            scored[k][(name, shorted)] = figures(freq, db[n]) + (currents[n] * 1e3,)
    return scored


def cost(result, corner_set, report=False):
    penalty, gains = 0.0, []
    for name in corner_set:
        gain, bandwidth, peaking, current = result[(name, False)]
        gains.append(gain)
        penalty += 10 * max(0, BANDWIDTH_MIN_GHZ - bandwidth) + 10 * max(0, peaking - 0.3)
        if report:
            print(f"  {name}: {gain:.2f} dBOhm, {bandwidth:.2f} GHz, {peaking:.2f} dB peaking, {current:.2f} mA")
    ratio = result[("tt", False)][1] / result[("tt", True)][1]
    penalty += 10 * max(0, 1.55 - ratio) + 5 * max(0, result[("tt", False)][3] - CURRENT_MAX_MA)
    if report:
        print(f"  bandwidth ratio {ratio:.2f}, score {penalty - min(gains):.3f}")
    return penalty - min(gains)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Search the chain sizes on the whole front end at every corner.")
    parser.add_argument("start", type=Path, help="sizing to start from")
    parser.add_argument("generations", type=int)
    parser.add_argument("out", type=Path, help="best sizing, written after each generation")
    parser.add_argument("--workers", type=int, default=os.cpu_count(), help="ngspice runs at once")
    args = parser.parse_args(argv)

    corner_set = corners.read_corners()
    if "tt" not in corner_set:
        raise corners.ConfigError("the search needs a tt corner for its bandwidth ratio and current")
    best_vector = to_vector(read_sizing(args.start))
    random = np.random.default_rng(11)
    low, high = bounds()
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build", prefix="chain_search_") as folder:
        # ngspice loads the kit's OSDI devices from a .spiceinit beside the deck
        kit = corners.models_folder(corner_set["tt"].kit).parent / ".spiceinit"
        (Path(folder) / ".spiceinit").write_text(kit.read_text())
        print(f"start: {args.start}, corners {', '.join(corner_set)}")
        best = cost(evaluate([best_vector], corner_set, folder, args.workers)[0], corner_set, report=True)
        sigma = 0.06
        for generation in range(args.generations):
            steps = np.exp(sigma * random.standard_normal((POPULATION, len(best_vector))))
            candidates = np.clip(best_vector * steps, low, high)
            results = evaluate(list(candidates), corner_set, folder, args.workers)
            scores = [cost(result, corner_set) for result in results]
            k = int(np.argmin(scores))
            if scores[k] < best:
                best, best_vector, sigma = scores[k], candidates[k], min(0.2, sigma * 1.3)
            else:
                sigma = max(0.01, sigma * 0.7)
            print(f"generation {generation}: score {best:.3f}, step {sigma:.3f}", flush=True)
            write_sizing(args.out, from_vector(best_vector))
        print("result:")
        cost(evaluate([best_vector], corner_set, folder, args.workers)[0], corner_set, report=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
