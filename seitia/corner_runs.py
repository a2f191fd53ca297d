"""Bench runs at extra corners"""

import csv
import math
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from seitia import corners

ROOT = corners.ROOT
INCLUDED = "signoff/seitia.toml"
GENERATED = Path("build/seitia_corners.toml")
RUNS = Path("build/signoff/corners")
# A measure line may carry where it was taken: "bw = 1e9 at= 2e9", "late = 4e-05 from= 5e-05 to= 6e-05"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)(?:\s+(?:at|from|to|targ|trig)=\s*\S+)*\s*$")
INPUTS = ("circuits", "benches", "seitia", "signoff")


class RunError(RuntimeError):
    """A bench run that failed, or whose figures cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False
    samples: int = 0

    def limit(self):
        parts = []
        if self.low is not None:
            parts.append(f"at least {self.low:g}")
        if self.high is not None:
            parts.append(f"at most {self.high:g}")
        return " and ".join(parts) + (f" {self.unit}" if self.unit else "")

    def worst(self, values):
        """The value of a sampled row that lies furthest on the wrong side of its limit."""
        return min(values) if self.low is not None else max(values)

    def meets(self, value):
        if not math.isfinite(value):
            return False
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass
class BenchRun:
    bench: str
    corner: str
    figures: dict
    command: str
    misses: list
    sampled: dict = None


# Write the generated configuration

def generate(path=GENERATED, root=ROOT):
    """Write the configuration that adds the sensitivity steps and the crossings to the locked corners."""
    locked = corners.read_corners(root / INCLUDED, root)
    # A crossing that the configuration already runs as a corner is not added again
    crossings = [corner for corner in corners.crossings(locked) if corner.name not in locked]
    extra = [corner for _, corner in corners.sensitivity_steps(locked["tt"])] + crossings
    clashes = [corner.name for corner in extra if corner.name in locked]
    if clashes:
        raise corners.ConfigError(f"generated corners clash with locked ones: {', '.join(clashes)}")
    every = corners.write_config(root / path, INCLUDED, extra, root)
    print(f"wrote {path} with {len(extra)} corners beside the {len(locked)} locked ones", flush=True)
    return every


def rows(path=GENERATED, root=ROOT):
    """Every [[spec]] row of the configuration, by name."""
    found = {}
    for entry in corners.read_config(root / path, root).get("spec", []):
        if not isinstance(entry, dict) or "name" not in entry or "figure" not in entry:
            raise corners.ConfigError(f"a [[spec]] entry has no name or figure: {entry!r}")
        if "min" not in entry and "max" not in entry:
            raise corners.ConfigError(f"row {entry['name']} has neither min nor max")
        found[entry["name"]] = Row(entry["name"], entry["figure"], entry.get("unit", ""),
                                   entry.get("min"), entry.get("max"), bool(entry.get("stretch", False)),
                                   int(entry.get("samples", 0)))
    return found


def benches(path=GENERATED, root=ROOT):
    """Every [[bench]] entry of the configuration, by name."""
    return {entry["name"]: entry for entry in corners.read_config(root / path, root).get("bench", [])}


def netlists(path=GENERATED, root=ROOT):
    """Words for what the runs simulate: the cells with a layout key extracted, the rest from schematic."""
    cells = corners.read_config(root / path, root).get("cell", [])
    drawn = sorted(entry["name"] for entry in cells if isinstance(entry, dict) and "layout" in entry)
    if not drawn:
        return "on the schematic netlists"
    return (f"with {', '.join(drawn)} extracted from {'its' if len(drawn) == 1 else 'their'} drawn layout "
            "(capacitance only) and every other cell from its schematic netlist")


# Read what a run printed

def read_printed(text):
    """Every `name = number` line of a log, as {name: value}."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            continue
        # A measure prints seven digits and an echo six, so a repeat may differ in the last one
        same = math.isclose(found.get(name, number), number, rel_tol=1e-5) or (
            math.isnan(found.get(name, number)) and math.isnan(number))
        if not same:
            raise RunError(f"{name} was printed twice with different values ({found[name]:g}, {number:g})")
        found[name] = number
    return found


def _nominal_figures(run):
    """Figures of the nominal run folder, and its log."""
    # A command bench logs to command.log, a deck to run.log
    logs = [run / name for name in ("run.log", "command.log") if (run / name).is_file()]
    if len(logs) != 1:
        raise RunError(f"signoff left no run log, or two of them, in {run}")
    log = logs[0]
    figures = read_printed(log.read_text())
    if (run / "post.log").is_file():
        for name, value in read_printed((run / "post.log").read_text()).items():
            if name in figures and figures[name] != value:
                raise RunError(f"{name} differs between the deck and its post-processing")
            figures[name] = value
    return figures, log


def read_run(folder, bench, corner, bench_rows, sampled=None):
    """Figures of one signoff run folder, checked against the values that signoff judged.

    A row with samples is judged at each sample, and its worst value goes into sampled by name.
    """
    run = Path(folder) / "spec" / bench / corner
    # A bench whose rows all have samples runs no nominal device, so its figures are the samples'
    if not run.is_dir() and bench_rows and all(row.samples for row in bench_rows):
        log = Path(folder) / "spec" / "values.csv"
        figures = {}
    else:
        figures, log = _nominal_figures(run)
    judged = {}
    values = Path(folder) / "spec" / "values.csv"
    if values.is_file():
        with values.open() as handle:
            judged = {(item["row"], item["where"]): float(item["value"]) for item in csv.DictReader(handle)}
    for row in bench_rows:
        figure = row.figure.split(".", 1)[1]
        if row.samples:
            values = [value for (name, where), value in judged.items()
                      if name == row.name and where.startswith(f"{corner} sample ")]
            if len(values) != row.samples:
                raise RunError(f"signoff judged {len(values)} samples of row {row.name} at {corner}, "
                               f"not {row.samples}; see {log}")
            if sampled is not None:
                sampled[row.name] = row.worst(values)
            continue
        if figure not in figures or not math.isfinite(figures[figure]):
            raise RunError(f"{bench} at {corner} printed no usable {figure}; see {log}")
        if (row.name, corner) not in judged:
            raise RunError(f"signoff judged no value of row {row.name} at {corner}; see {log}")
        if not math.isclose(judged[(row.name, corner)], figures[figure], rel_tol=1e-4, abs_tol=1e-9):
            raise RunError(f"{figure} read as {figures[figure]:g}, but signoff judged {judged[(row.name, corner)]:g}")
    if not figures and not sampled:
        raise RunError(f"{bench} at {corner} printed no figures; see {log}")
    return figures


def summary_count(printout, bench, corner):
    """Number of figures in signoff's summary line of one run, such as "ac tt: a=1, b=2 and 4 more"."""
    for line in printout.splitlines():
        if line.startswith(f"{bench} {corner}: "):
            text = line[len(bench) + len(corner) + 3:]
            more = re.search(r" and (\d+) more$", text)
            if more:
                text = text[:more.start()]
            pairs = [item for item in text.split(", ") if re.fullmatch(r"\w+=\S+", item)]
            if len(pairs) != len(text.split(", ")):
                raise RunError(f"signoff's summary of {bench} at {corner} is not a list of figures: {line}")
            # A measure that the bench lets fail is listed as name=none and prints no number
            failed = [item for item in pairs if item.endswith("=none")]
            return len(pairs) - len(failed) + (int(more.group(1)) if more else 0)
    raise RunError(f"signoff printed no summary of {bench} at {corner}:\n{printout}")


# Run one bench at one corner

def run_bench(bench, corner, path=GENERATED, root=ROOT, all_rows=None, samples=True):
    """`signoff sim` of one bench at one corner, on one core, into a folder of its own.

    Without samples the rows that have samples are left out, and only the nominal device runs.
    """
    all_rows = rows(path, root) if all_rows is None else all_rows
    bench_rows = [row for row in all_rows.values() if row.figure.split(".", 1)[0] == bench
                  and (samples or not row.samples)]
    out = RUNS / f"{bench}.{corner}"
    command = ["signoff", "sim", str(path), bench, "--corner", corner, "-j", "1", "--out", str(out)]
    if not samples:
        command += ["--samples", "0"]
    text = " ".join(command)
    print(f"running {text}", flush=True)
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise RunError("signoff is not installed") from error
    printout = (result.stdout + result.stderr).strip()
    if result.returncode not in (0, 1):
        raise RunError(f"{text} stopped with code {result.returncode}:\n{printout}")

    sampled = {}
    figures = read_run(root / out, bench, corner, bench_rows, sampled)
    if not figures:
        if f"{bench} {corner} mismatch: " not in printout:
            raise RunError(f"signoff printed no summary of {bench}'s samples at {corner}:\n{printout}")
    elif (count := summary_count(printout, bench, corner)) != len(figures):
        raise RunError(f"signoff read {count} figures of {bench} at {corner}, but the logs hold {len(figures)}")
    misses = [row for row in bench_rows
              if not row.meets(sampled[row.name] if row.samples else figures[row.figure.split(".", 1)[1]])]

    # signoff exits with 1 exactly when a gating row misses, so any other exit means a failed run
    expected = 1 if any(not row.stretch for row in misses) else 0
    if result.returncode != expected:
        raise RunError(f"{text} exited with {result.returncode}, but the figures read give {expected}:\n{printout}")
    return BenchRun(bench, corner, figures, text, misses, sampled)


# Name the run

def commit_label(root=ROOT):
    """Short commit of the project, marked when the inputs of a run differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--", *INPUTS], cwd=root, capture_output=True,
                                 text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"cannot read the commit: {error}") from error
    return f"{head} with uncommitted changes" if changed else head
