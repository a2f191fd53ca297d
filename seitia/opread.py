"""ngspice runs and netlist reading"""

import math
import os
import pathlib
import re
import shutil
import subprocess
from dataclasses import dataclass, field

from seitia import corners

KIT = "ihp-sg13g2"
RUN_TIMEOUT_S = 600


class SimulationError(RuntimeError):
    """An ngspice run that failed or printed something unusable."""


def kit_ngspice():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set")
    path = pathlib.Path(root) / KIT / "libs.tech" / "ngspice"
    if not (path / ".spiceinit").is_file():
        raise SimulationError(f"no ngspice setup of {KIT} under {path}")
    return path


def model_lines(corner):
    """The .lib lines, temperature and supply parameter of one corner."""
    return corners.kit_header(corner)


def run_deck(deck, folder, name="deck"):
    """Run one deck in batch mode in `folder` and return its printout."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(kit_ngspice() / ".spiceinit", folder / ".spiceinit")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    environment = dict(os.environ, PDK=KIT)
    try:
        result = subprocess.run(
            ["ngspice", "-b", path.name],
            cwd=folder,
            env=environment,
            capture_output=True,
            text=True,
            timeout=RUN_TIMEOUT_S,
        )
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path.name} ran longer than {RUN_TIMEOUT_S} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, result.returncode, path.name)
    return log


def check_log(log, returncode, name="deck"):
    """Raise on a failed run, an error line or an operating point that fell back to a transient."""
    tail = "\n".join(log.strip().splitlines()[-15:])
    if returncode != 0:
        raise SimulationError(f"ngspice stopped with code {returncode} on {name}:\n{tail}")
    for line in log.splitlines():
        text = line.strip().lower()
        if text.startswith("error") or " error:" in text or "fatal" in text:
            raise SimulationError(f"ngspice reported on {name}: {line.strip()}")
        # A failed operating point silently becomes a transient one, which a linear model must not use.
        if "transient op" in text:
            raise SimulationError(f"the operating point of {name} fell back to a transient")


NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE_LINE = re.compile(rf"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$")


def read_figures(log, names):
    """Return {name: value} for every `name = value` line asked for, or raise."""
    found = {}
    for line in log.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.groups()
        if not re.fullmatch(NUMBER, text):
            raise SimulationError(f"{name} is not a number: {text!r}")
        value = float(text)
        if not math.isfinite(value):
            raise SimulationError(f"{name} is not finite: {text!r}")
        if name in found and found[name] != value:
            raise SimulationError(f"{name} was printed twice with different values")
        found[name] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"ngspice did not print {', '.join(missing[:8])}" + (" ..." if len(missing) > 8 else ""))
    return found


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """Value of a SPICE number such as 1.46n, 10f or 2meg (units after the scale are ignored)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ValueError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    params: dict


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)


def logical_lines(text):
    """Netlist lines with comments removed and continuations joined, in lower case."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;", raw, maxsplit=1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return [line.lower() for line in lines]


def read_subckts(path):
    """The .subckt definitions of one netlist file, with their X instances."""
    subckts = {}
    current = None
    for line in logical_lines(pathlib.Path(path).read_text()):
        tokens = line.replace("=", " = ").split()
        tokens = _join_params(tokens)
        if tokens[0] == ".subckt":
            current = Subckt(tokens[1], [t for t in tokens[2:] if "=" not in t])
            subckts[current.name] = current
        elif tokens[0] == ".ends":
            current = None
        elif current is not None and tokens[0].startswith("x"):
            plain = [t for t in tokens[1:] if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens[1:] if "=" in t)
            current.instances.append(Instance(tokens[0], plain[:-1], plain[-1], params))
    return subckts


def _join_params(tokens):
    joined = []
    k = 0
    while k < len(tokens):
        if k + 2 < len(tokens) and tokens[k + 1] == "=":
            joined.append(f"{tokens[k]}={tokens[k + 2]}")
            k += 3
        else:
            joined.append(tokens[k])
            k += 1
    return joined
