"""seitia datasheet"""

import argparse
import csv
import json
import math
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from seitia import corner_runs, corners

ROOT = corners.ROOT
TEMPLATE = Path(__file__).with_name("datasheet_template.md")
SPEC = Path("build/signoff/seitia/spec")
STAMP = Path("build/signoff/seitia.commit")
REPLICA = Path("build/replica/replica.json")
MODEL_SOURCE = Path("model/seitia_model.va")
TOP_LEVEL = Path("circuits/seitia.sp")
PENDING = Path("signoff/pending")
EXTRACTED = "* seitia_core, extracted by"
HEADROOM = ("load1_v", "load2_v", "load3_v", "bleed1_vsg_v", "bleed2_vsg_v", "vb1_v", "vb2_v", "out_cm_v", "supply_ma")
BLEED_OFF_V = 0.1


class DatasheetError(RuntimeError):
    """An input of the datasheet that is missing or cannot be read."""


def worst(row, values):
    """(where, value) of the value furthest on the wrong side of the row's limit."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    pick = min if row.low is not None else max
    return pick(values, key=lambda item: item[1])


def bench_of(row):
    return row.figure.split(".")[0]


# Inputs

def spec_rows(config=corners.CONFIG, root=ROOT):
    """Every spec row, with the words that the configuration gives it."""
    rows = corner_runs.rows(config, root)
    if not rows:
        raise DatasheetError("the configuration holds no spec rows")
    about = {entry["name"]: entry.get("about", entry["name"]) for entry in corners.read_config(config, root).get("spec", [])}
    return [(row, about[name]) for name, row in rows.items()]


def read_values(path):
    """values.csv of a signoff run, as {row: [(where, value), ...]}."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.DictReader(handle))
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    values = {}
    for record in records:
        try:
            value = float(record["value"])
            name, where = record["row"], record["where"]
        except (KeyError, TypeError, ValueError) as error:
            raise DatasheetError(f"{path}: a line cannot be read: {record}") from error
        if not math.isfinite(value) or not name or not where:
            raise DatasheetError(f"{path}: a line cannot be read: {record}")
        values.setdefault(name, []).append((where, value))
    if not values:
        raise DatasheetError(f"{path} holds no values")
    return values


def read_stamp(path):
    """Commit of the signoff run, which must have been made on a clean tree."""
    try:
        text = Path(path).read_text().split()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: run make signoff first") from error
    if len(text) != 2 or not re.fullmatch(r"[0-9a-f]{7,40}", text[0]):
        raise DatasheetError(f"{path} does not hold a commit and its state")
    if text[1] != "clean":
        raise DatasheetError(f"the signoff run of {text[0]} was made with uncommitted changes")
    return text[0]


def read_pending(path):
    keys = {}
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            keys[key] = reason.strip()
    return keys


def run_folder(spec, bench, where):
    return Path(spec) / bench / where.replace(" sample ", "_sample_")


def source(spec, bench, where):
    """What a run simulated: the extracted core or the schematic, from the cells it was given."""
    cells = run_folder(spec, bench, where) / "cells.spice"
    try:
        text = cells.read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {cells}: {error}") from error
    return "extracted core" if any(line.startswith(EXTRACTED) for line in text.splitlines()) else "schematic"


def read_figures(path, names):
    """'name = number' lines of a run log."""
    found = {}
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    for line in lines:
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise DatasheetError(f"{path}: {line.strip()} cannot be read") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise DatasheetError(f"{path} holds no {', '.join(missing)}")
    return found


def read_json(path):
    try:
        return json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def model_parameters(path=ROOT / MODEL_SOURCE):
    """(name, unit and meaning) of each parameter of the Verilog-A model, from its comments."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\s*parameter\s+real\s+(\w+)\s*=.*;\s*//\s*(.+)$", line)
        if match:
            found.append((match.group(1), match.group(2).strip()))
    if not found:
        raise DatasheetError(f"{path} declares no parameters")
    return found


def spirals(path=ROOT / TOP_LEVEL):
    found = re.findall(r"^(XL\d[mr])\s+\S+\s+\S+\s+\S+\s+seitia_spiral\s+l=(\S+)$", Path(path).read_text(), re.MULTILINE)
    if len(found) != 6:
        raise DatasheetError(f"{path} holds {len(found)} spirals, not six")
    return found


# Tables

def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def number(value, digits=3):
    if value == 0:
        return "0"
    return f"{value:.{digits}g}"


def hertz(value):
    if abs(value) >= 1e12:
        return "none"
    for scale, unit in ((1e9, "GHz"), (1e6, "MHz"), (1e3, "kHz")):
        if abs(value) >= scale:
            return f"{value / scale:.3g} {unit}"
    return f"{value:.3g} Hz"


def rows_table(rows, values, pending, spec):
    body = []
    for row, about in rows:
        if row.name not in values:
            status = "pending" if f"seitia:spec:{row.name}" in pending else "not run"
            body.append([about, row.limit(), "none", "", "", status])
            continue
        where, value = worst(row, values[row.name])
        met = row.meets(value)
        status = "met" if met else ("missed, pending" if f"seitia:spec:{row.name}" in pending else "missed")
        if row.stretch:
            status += " (stretch)"
        kind = source(spec, bench_of(row), where)
        origin = f"model against the {kind}" if bench_of(row) == "model" else kind
        body.append([about, row.limit(), f"{number(value, 4)} {row.unit}".strip(), where, origin, status])
    return table(["Row", "Limit", "Worst", "Where", "Simulated", "Status"], body)


def corners_table(rows, values, order):
    body = []
    for row, about in rows:
        by_corner = {}
        for where, value in values.get(row.name, []):
            corner = where.split(" sample ")[0]
            if " sample " in where:
                previous = by_corner.get(corner)
                by_corner[corner] = value if previous is None else worst(row, [("a", previous), ("b", value)])[1]
            else:
                by_corner[corner] = value
        if len(by_corner) < 2:
            continue
        label = f"{about} ({row.unit})" if row.unit else about
        body.append([label] + [number(by_corner[corner], 4) if corner in by_corner else "not run" for corner in order])
    return table(["Row"] + list(order), body)


def mismatch_table(rows, values, order):
    """Least, mean and sigma of each sampled ac and noise row at every corner that ran it."""
    body = []
    for row, about in rows:
        if not row.samples or bench_of(row) not in ("ac", "noise"):
            continue
        for corner in order:
            found = [value for where, value in values.get(row.name, []) if where.startswith(f"{corner} sample ")]
            if not found:
                continue
            outside = sum(not row.meets(value) for value in found)
            least, mean = min(found), statistics.fmean(found)
            sigma = statistics.stdev(found) if len(found) > 1 else 0.0
            body.append([f"{about} ({row.unit})" if row.unit else about, corner, str(len(found)), number(least, 4),
                         number(max(found), 4), number(mean, 4), number(sigma, 3), row.limit(), str(outside)])
    if not body:
        raise DatasheetError("the run holds no sampled ac or noise row")
    return table(["Row", "Corner", "Samples", "Least", "Most", "Mean", "Sigma", "Limit", "Outside"], body)


def headroom_figures(spec, order):
    """The ac testbench's operating-point figures at each corner."""
    return {corner: read_figures(run_folder(spec, "ac", corner) / "run.log", HEADROOM) for corner in order}


def headroom_table(headroom, every):
    body = []
    for corner, figures in headroom.items():
        cells = [corner, f"{every[corner].vdd:g}"]
        for name in HEADROOM:
            text = f"{figures[name]:.2f}"
            if name.startswith("bleed") and figures[name] < BLEED_OFF_V:
                text += " (off)"
            cells.append(text)
        body.append(cells)
    header = ["Corner", "Supply (V)", "Load 1 (V)", "Load 2 (V)", "Load 3 (V)", "Bleed 1 V_SG (V)",
              "Bleed 2 V_SG (V)", "vb1 (V)", "vb2 (V)", "Output common mode (V)", "Supply current (mA)"]
    return table(header, body)


def bleeds_off(headroom):
    """Sentence naming the corners where a bleed carries no current."""
    parts = []
    for stage in (1, 2):
        found = [corner for corner, figures in headroom.items() if figures[f"bleed{stage}_vsg_v"] < BLEED_OFF_V]
        if found:
            parts.append(f"The stage {stage} bleed is off at {', '.join(found)}")
    if not parts:
        return "Both bleeds carry current at every corner."
    return (". ".join(parts) + ", where the load alone carries the stage current, and its servo then "
            "rests with its output near vdd.")


def extras_table(spec, order):
    """Figures that the pulse and loop testbenches print beside their rows."""
    names = ("Step overshoot (%)", "Tail 300 ps after the fall (% of peak)", "Tail 600 ps after the fall (% of peak)",
             "Offset loop crossing, dark to ceiling (kHz)", "Least loop phase margin (deg)")
    columns = []
    for corner in order:
        pulse = read_figures(run_folder(spec, "pulse", corner) / "post.log",
                             ("overshoot_pct", "tail_300ps_pct", "tail_600ps_pct"))
        loop = read_figures(run_folder(spec, "loop", corner) / "run.log",
                            ("ugf_dark_hz", "ugf_ceiling_hz", "phase_margin_deg"))
        columns.append([f"{pulse['overshoot_pct']:.2f}", f"{pulse['tail_300ps_pct']:.2f}", f"{pulse['tail_600ps_pct']:.3f}",
                        f"{loop['ugf_dark_hz'] / 1e3:.0f} to {loop['ugf_ceiling_hz'] / 1e3:.0f}",
                        f"{loop['phase_margin_deg']:.1f}"])
    body = [[name] + [column[k] for column in columns] for k, name in enumerate(names)]
    return table(["Figure"] + list(order), body)


def fits(spec, order):
    return {corner: read_json(run_folder(spec, "model", corner) / "fit.json") for corner in order}


def poles_table(fitted, order):
    body = []
    for corner in order:
        p = fitted[corner]["parameters"]
        body.append([corner, f"{20 * math.log10(p['zt']):.2f}", hertz(p["fp"]), hertz(p["fz"]),
                     f"{hertz(p['f1'])}, Q {p['q1']:.2f}", f"{hertz(p['f2'])}, Q {p['q2']:.2f}", hertz(p["fa"]),
                     f"{hertz(p['fl'])}, Q {p['ql']:.2f}", hertz(p["fn"])])
    header = ["Corner", "Midband (dBOhm)", "Real pole", "Real zero", "First pair", "Second pair",
              "All-pass", "Offset-loop pair", "Offset-loop zero"]
    return table(header, body)


def supply_band_error(folder, sample):
    """Largest difference of the model's supply gain from the transistors' over the supply row's band, in dB."""
    curves = []
    for path in (folder / f"sample_{sample}" / "front_supply.dat", folder / "model_supply.dat"):
        try:
            data = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise DatasheetError(f"cannot read {path}: {error}") from error
        if data.shape[1] != 4 or not np.all(np.isfinite(data)):
            raise DatasheetError(f"{path} does not hold one complex response")
        curves.append((data[:, 0], np.abs(data[:, 1] + 1j * data[:, 3])))
    (freq, front), (model_freq, model) = curves
    band = (freq >= 1e6 * 0.999) & (freq <= 1e9 * 1.001)
    if not np.any(band) or np.any(front[band] <= 0):
        raise DatasheetError(f"{folder}: the supply response does not cover 1 MHz to 1 GHz")
    model_band = np.interp(np.log(freq[band]), np.log(model_freq), model)
    return float(np.max(np.abs(20 * np.log10(model_band / front[band]))))


def agreement_table(fitted, order, spec):
    body = []
    for corner in order:
        f = fitted[corner]["figures"]
        band_error = supply_band_error(run_folder(spec, "model", corner), fitted[corner]["supply_sample"])
        body.append([corner, f"{f['bw_ghz']:.2f}", f"{f['bw_model_ghz']:.2f}", f"{f['bw_error_pct']:.2f}",
                     f"{f['zt_error_db']:.2f}", f"{f['in_rms_ua']:.3f}", f"{f['in_rms_model_ua']:.3f}",
                     f"{f['noise_density_error_db']:.2f}",
                     f"{f['supply_db']:.1f} (sample {fitted[corner]['supply_sample']})", f"{f['supply_model_db']:.1f}",
                     f"{band_error:.2f}"])
    header = ["Corner", "Bandwidth (GHz)", "Model (GHz)", "Error (%)", "Midband error (dB)", "Input noise (uA)",
              "Model (uA)", "Density error to 4 GHz (dB)", "Supply gain (dB)", "Model (dB)",
              "Supply error to 1 GHz (dB)"]
    return table(header, body)


def parameter_table(fitted, order, parameters):
    body = []
    for name, meaning in parameters:
        cells = [name, meaning]
        for corner in order:
            value = fitted[corner]["parameters"].get(name)
            if value is None:
                raise DatasheetError(f"the fit at {corner} has no {name}")
            cells.append(number(value, 4))
        body.append(cells)
    return table(["Parameter", "Meaning"] + list(order), body)


def card(fitted, corner):
    values = " ".join(f"{name}={value:.6g}" for name, value in fitted[corner]["parameters"].items())
    return f".model seitia_fit seitia_model {values}"


def replica_table(replica):
    body = [[group, f"{share:.1f}"] for group, share in replica["noise_pct"].items()]
    return table(["Devices", "Share of output noise power (%)"], body)


def spirals_table(found):
    body = [[name, name[2], "main" if name.endswith("m") else "replica", value.replace("n", " nH")] for name, value in found]
    return table(["Spiral", "Stage", "Chain", "Inductance"], body)


def pending_list(pending):
    return "\n".join(f"- {key}: {reason}" for key, reason in pending.items())


# Page

def build(spec=SPEC, stamp=STAMP, replica_path=REPLICA, root=ROOT):
    every = corners.read_corners()
    order = list(every)
    commit = read_stamp(root / stamp)
    rows = spec_rows()
    values = read_values(root / spec / "values.csv")
    pending = read_pending(root / PENDING)
    fitted = fits(root / spec, order)
    replica = read_json(root / replica_path)
    found_spirals = spirals(root / TOP_LEVEL)
    bandwidth = next(row for row, _ in rows if row.name == "bandwidth")
    worst_bandwidth = worst(bandwidth, values["bandwidth"])
    headroom = headroom_figures(root / spec, order)

    fields = {
        "commit": commit,
        "rows_table": rows_table(rows, values, pending, root / spec),
        "corners_table": corners_table(rows, values, order),
        "mismatch_table": mismatch_table(rows, values, order),
        "extras_table": extras_table(root / spec, order),
        "headroom_table": headroom_table(headroom, every),
        "bleeds_off": bleeds_off(headroom),
        "poles_table": poles_table(fitted, order),
        "agreement_table": agreement_table(fitted, order, root / spec),
        "parameter_table": parameter_table(fitted, order, model_parameters(root / MODEL_SOURCE)),
        "spirals_table": spirals_table(found_spirals),
        "l1": dict(found_spirals)["XL1m"].replace("n", " nH"),
        "replica_table": replica_table(replica),
        "card_tt": card(fitted, "tt"),
        "replica_ma": f"{replica['replica_chain_ma']:.2f}",
        "main_ma": f"{replica['main_chain_ma']:.2f}",
        "supply_ma": f"{replica['supply_ma']:.2f}",
        "replica_power_pct": f"{replica['replica_power_pct']:.1f}",
        "replica_noise_pct": f"{replica['noise_pct'].get('replica chain', 0):.1f}",
        "main_noise_pct": f"{replica['noise_pct'].get('main chain', 0):.1f}",
        "replica_corner": replica["corner"],
        "worst_bandwidth": f"{worst_bandwidth[1]:.2f} GHz at {worst_bandwidth[0]}",
        "pending_list": pending_list(pending),
        "corner_list": ", ".join(order),
        "model_worst": f"{max(f['figures']['bw_error_pct'] for f in fitted.values()):.2f}",
    }
    try:
        return TEMPLATE.read_text().format_map(fields)
    except (KeyError, ValueError) as error:
        raise DatasheetError(f"the template asks for {error}") from error


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args(argv)
    try:
        print("datasheet: reading the last signoff run, the model fits and the replica run", flush=True)
        text = build()
    except (DatasheetError, corners.ConfigError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(f"datasheet: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
