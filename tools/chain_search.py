"""Local search over the chain sizes, on the whole front end at every corner.

    python3 tools/chain_search.py START.json GENERATIONS OUT.json

A sizing holds the three stage widths (um), load and feedback resistances (ohm), spirals (nH) and
the rhigh-to-rsil ratio of the feedback resistors. The score is the least transimpedance over the
corners, with penalties for bandwidth, peaking, bandwidth ratio and supply current.
"""

import json
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"
CORNERS = {
    "tt": ("tt", "res_typ", "cap_typ", 27, 1.2),
    "ss_cold": ("ss", "res_wcs", "cap_wcs", -40, 1.08),
    "ss_hot": ("ss", "res_wcs", "cap_wcs", 105, 1.08),
    "ff_cold": ("ff", "res_bcs", "cap_bcs", -40, 1.32),
    "ff_hot": ("ff", "res_bcs", "cap_bcs", 105, 1.32),
}
BOUNDS = [(10, 150), (10, 120), (10, 120), (100, 800), (150, 1000), (150, 1500), (100, 800), (100, 2000),
          (100, 2000), (0.3, 5), (0.3, 5), (0.3, 5), (0.05, 2.5)]
BANDWIDTH_MIN_GHZ = 4.25
CURRENT_MAX_MA = 16.2
PER_DECK = 4
POPULATION = 40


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
    process, res, cap, temp, vdd = CORNERS[corner]
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    lines = [
        "chain search",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib {res}",
        f".lib {models}/cornerCAP.lib {cap}",
        f".temp {temp}",
        ".option reltol=1e-4 method=gear",
    ]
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
        f"Vdd vdd 0 {vdd}",
    ]
    return "\n".join(lines) + "\n"


def chain(prefix, sizing, first, shorted, supply):
    widths, loads, feedbacks, spirals, ratio = sizing[0:3], sizing[3:6], sizing[6:9], sizing[9:12], sizing[12]
    nodes = [first] + [f"{prefix}d{i}" for i in (1, 2, 3)]
    text = ""
    for i in range(3):
        fingers = max(2, int(round(widths[i] / 2.5 / 2)) * 2)
        load_w, load_l = rppd_size(loads[i], 0.5 / loads[i])
        high_w, high_l = rhigh_size(feedbacks[i] * ratio / (1 + ratio))
        text += (f"X{prefix}s{i} {nodes[i]} {nodes[i + 1]} {prefix}f{i} {supply} 0 seitia_stage w={widths[i]:.2f}u "
                 f"ng={fingers} rlw={load_w:.2f}u rll={load_l:.2f}u rfw=2u "
                 f"rfl={rsil_length(feedbacks[i] / (1 + ratio)):.2f}u rhw={high_w:.2f}u rhl={high_l:.2f}u\n")
        spiral = "shorted_spiral" if shorted else "seitia_spiral"
        text += f"X{prefix}l{i} {prefix}f{i} {nodes[i]} 0 {spiral} l={spirals[i]:.3f}n\n"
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
    environment = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", name], capture_output=True, text=True, cwd=folder, env=environment)
    if result.returncode != 0 or not Path(data).exists():
        raise RuntimeError(f"ngspice failed at {corner}: {result.stdout[-1000:]}{result.stderr[-1000:]}")
    table = np.loadtxt(data)
    currents = np.full(count, np.nan)
    for line in result.stdout.splitlines():
        if line.startswith("i(vvdd"):
            currents[int(line[6:line.index(")")])] = -float(line.split("=")[1])
    if np.isnan(currents).any():
        raise RuntimeError(f"a supply current is missing at {corner}")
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


def evaluate(sizings, folder):
    cases = [(corner, False) for corner in CORNERS] + [("tt", True)]
    groups = [list(range(i, min(i + PER_DECK, len(sizings)))) for i in range(0, len(sizings), PER_DECK)]
    jobs = [(corner, shorted, group) for corner, shorted in cases for group in groups]
    with ThreadPoolExecutor(os.cpu_count()) as pool:
        results = list(pool.map(lambda job: simulate([sizings[i] for i in job[2]], job[0], job[1], folder), jobs))
    scored = [{} for _ in sizings]
    for (corner, shorted, group), (freq, db, currents) in zip(jobs, results):
        for n, k in enumerate(group):
            scored[k][(corner, shorted)] = figures(freq, db[n]) + (currents[n] * 1e3,)
    return scored


def cost(result, report=False):
    penalty, gains = 0.0, []
    for corner in CORNERS:
        gain, bandwidth, peaking, current = result[(corner, False)]
        gains.append(gain)
        penalty += 10 * max(0, BANDWIDTH_MIN_GHZ - bandwidth) + 10 * max(0, peaking - 0.3)
        if report:
            print(f"  {corner}: {gain:.2f} dBOhm, {bandwidth:.2f} GHz, {peaking:.2f} dB peaking, {current:.2f} mA")
    ratio = result[("tt", False)][1] / result[("tt", True)][1]
    penalty += 10 * max(0, 1.55 - ratio) + 5 * max(0, result[("tt", False)][3] - CURRENT_MAX_MA)
    if report:
        print(f"  bandwidth ratio {ratio:.2f}, score {penalty - min(gains):.3f}")
    return penalty - min(gains)


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    start, generations, out = Path(argv[1]), int(argv[2]), Path(argv[3])
    random = np.random.default_rng(11)
    low, high = np.array(BOUNDS).T
    (ROOT / "build").mkdir(exist_ok=True)
    with tempfile.TemporaryDirectory(dir=ROOT / "build", prefix="chain_search_") as folder:
        # ngspice loads the kit's OSDI devices from a .spiceinit beside the deck
        kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
        (Path(folder) / ".spiceinit").write_text(kit.read_text())
        best_sizing = np.array(json.loads(start.read_text()))
        print("start:")
        best = cost(evaluate([best_sizing], folder)[0], report=True)
        sigma = 0.06
        for generation in range(generations):
            candidates = np.clip(best_sizing * np.exp(sigma * random.standard_normal((POPULATION, len(best_sizing)))), low, high)
            scores = [cost(result) for result in evaluate(list(candidates), folder)]
            k = int(np.argmin(scores))
            if scores[k] < best:
                best, best_sizing, sigma = scores[k], candidates[k], min(0.2, sigma * 1.3)
            else:
                sigma = max(0.01, sigma * 0.7)
            print(f"generation {generation}: score {best:.3f}, step {sigma:.3f}", flush=True)
            out.write_text(json.dumps([float(v) for v in best_sizing]) + "\n")
        print("result:")
        cost(evaluate([best_sizing], folder)[0], report=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
