"""Step overshoot of the whole front end"""

import re
import shutil
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from seitia import corner_runs
from seitia.stage_model import ModelError

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/seitia.toml"
GDS = Path("build/gds/seitia_core.gds")
TREES = ("circuits", "benches", "signoff", "seitia")
FIGURE = "overshoot_pct"


def with_spirals(text, inductances):
    """seitia.sp with stage k's main and replica spirals set to inductances[k]."""
    for k, inductance in enumerate(inductances, 1):
        text, count = re.subn(rf"^(XL{k}[mr] \S+ \S+ \S+ seitia_spiral l=)\S+", rf"\g<1>{inductance * 1e9:.4f}n",
                              text, flags=re.M)
        if count != 2:
            raise ModelError(f"seitia.sp has {count} spirals of stage {k}, not a main and a replica one")
    return text


def read_overshoot(folder, corner):
    """The pulse testbench's step overshoot from one signoff run folder."""
    log = Path(folder) / "spec" / "pulse" / corner / "post.log"
    try:
        figures = corner_runs.read_printed(log.read_text())
    except FileNotFoundError as error:
        raise ModelError(f"the pulse testbench wrote no {log}") from error
    if FIGURE not in figures:
        raise ModelError(f"the pulse testbench printed no {FIGURE} at {corner}")
    return figures[FIGURE]


class FrontEndSteps:
    """Largest step overshoot of the whole front end over the corners, for a set of spirals.

    Each call runs the pulse testbench with signoff on a copy of the project, whose drawn core
    (build/gds) must already exist, one corner a worker. Results are kept by spiral values.
    """

    def __init__(self, corners, workers=4, root=ROOT):
        self.corners = list(corners)
        self.workers = workers
        self.root = Path(root)
        self.results = {}
        if not (self.root / GDS).exists():
            raise ModelError(f"there is no {GDS}; run make layout first")

    def __call__(self, inductances):
        return max(self.overshoots(inductances).values())

    def overshoots(self, inductances):
        key = tuple(round(value, 13) for value in inductances)
        if key not in self.results:
            self.results[key] = self._run(inductances)
        return self.results[key]

    def _run(self, inductances):
        with tempfile.TemporaryDirectory(dir=self.root / "build", prefix="front_end_") as folder:
            copy = Path(folder)
            for tree in TREES:
                shutil.copytree(self.root / tree, copy / tree, ignore=shutil.ignore_patterns("__pycache__"))
            (copy / GDS).parent.mkdir(parents=True)
            shutil.copy2(self.root / GDS, copy / GDS)
            netlist = copy / "circuits" / "seitia.sp"
            netlist.write_text(with_spirals(netlist.read_text(), inductances))
            with ThreadPoolExecutor(max_workers=self.workers) as pool:
                values = list(pool.map(lambda corner: self._corner(copy, corner), self.corners))
        return dict(zip(self.corners, values))

    def _corner(self, copy, corner):
        out = copy / "build" / "steps" / corner
        command = ["signoff", "sim", CONFIG, "pulse", "--corner", corner, "-j", "1", "--out", str(out)]
        result = subprocess.run(command, cwd=copy, capture_output=True, text=True)
        # signoff exits with 1 when a row misses, which still leaves the figures
        if result.returncode not in (0, 1):
            raise ModelError(f"{' '.join(command)} stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")
        return read_overshoot(out, corner)
