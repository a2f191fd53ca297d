"""Corners of the seitia configuration"""

import os
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "seitia.toml"
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("wcs", "bcs")
REQUIRED = ("name", "process", "vdd", "temp")
OPTIONAL = ("res", "cap", "hbt", "params")
VARIED = ("process", "res", "cap", "hbt", "vdd", "temp")

# Model files of each kit, as signoff loads them
KITS = {
    "ihp-sg13g2": {
        "models": "ihp-sg13g2/libs.tech/ngspice/models",
        "libraries": (
            ("cornerMOSlv.lib", "mos_{process}"),
            ("cornerMOShv.lib", "mos_{process}"),
            ("cornerRES.lib", "res_{res}"),
            ("cornerCAP.lib", "cap_{cap}"),
            ("cornerHBT.lib", "hbt_{hbt}"),
            ("cornerDIO.lib", "dio_{diode}"),
        ),
        "includes": ("sg13g2_bondpad.lib",),
        # The kit has diode corners for tt, ss and ff only, so sf and fs take the typical diode.
        "diodes": {"tt": "tt", "ss": "ss", "ff": "ff", "sf": "tt", "fs": "tt"},
    },
}


class ConfigError(ValueError):
    """A configuration that is missing, unreadable or not of the expected form."""


@dataclass(frozen=True)
class Corner:
    name: str
    kit: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    params: dict = field(default_factory=dict, compare=False)

    def describe(self):
        text = f"{self.process}, {self.vdd:g} V, {self.temp:g} C"
        passives = [f"{kind} {getattr(self, kind)}" for kind in ("res", "cap", "hbt") if getattr(self, kind) != "typ"]
        params = [f"{key} {value:g}" for key, value in self.params.items()]
        return ", ".join([text] + passives + params)


# Read a configuration and its includes

def read_config(path=CONFIG, root=ROOT):
    """The merged tables of one configuration and every file that it includes."""
    return _read(Path(path), Path(root), ())


def _read(path, root, chain):
    resolved = path if path.is_absolute() else root / path
    if resolved in chain:
        raise ConfigError(f"{path} includes itself")
    try:
        data = tomllib.loads(resolved.read_text())
    except FileNotFoundError as error:
        raise ConfigError(f"no configuration at {resolved}") from error
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{resolved} is not valid TOML: {error}") from error

    includes = data.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    if not isinstance(includes, list) or not all(isinstance(item, str) for item in includes):
        raise ConfigError(f"include in {resolved} must be a path or a list of paths")
    merged = {}
    for include in includes:
        _merge(merged, _read(Path(include), root, chain + (resolved,)), str(resolved))
    _merge(merged, data, str(resolved))
    return merged


def _merge(into, data, where):
    # Included files add up, and a key set twice must agree, as in signoff
    for key, value in data.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            _merge(into[key], value, where)
        elif into[key] != value:
            raise ConfigError(f"{key} is set twice with different values (in {where})")


# Check and build corners

def read_corners(path=CONFIG, root=ROOT):
    """Every corner of the configuration, by name, in the order given."""
    data = read_config(path, root)
    kit = data.get("kit")
    check_kit(kit)
    entries = data.get("corner")
    if not isinstance(entries, list) or not entries:
        raise ConfigError(f"{path} and its includes have no [[corner]] entries")

    corners = {}
    for entry in entries:
        corner = make_corner(entry, kit)
        if corner.name in corners:
            raise ConfigError(f"corner {corner.name} is given twice")
        corners[corner.name] = corner
    return corners


def check_kit(kit):
    if kit not in KITS:
        raise ConfigError(f"no kit header is known for kit {kit!r}; known: {', '.join(KITS)}")


def make_corner(entry, kit):
    if not isinstance(entry, dict):
        raise ConfigError(f"a corner must be a table, not {entry!r}")
    label = entry.get("name", "without a name")
    missing = [key for key in REQUIRED if key not in entry]
    if missing:
        raise ConfigError(f"corner {label} has no {', '.join(missing)}")
    unknown = sorted(set(entry) - set(REQUIRED) - set(OPTIONAL))
    if unknown:
        raise ConfigError(f"corner {label} has unknown keys {', '.join(unknown)}")
    if not isinstance(entry["name"], str) or not entry["name"]:
        raise ConfigError(f"corner name {entry['name']!r} is not a name")
    params = entry.get("params", {})
    if not isinstance(params, dict) or not all(_is_number(value) for value in params.values()):
        raise ConfigError(f"params of corner {label} must be a table of numbers")
    for key in VARIED:
        if key in entry:
            _check_field(label, key, entry[key])
    values = {key: entry[key] for key in VARIED if key in entry}
    values["vdd"] = float(values["vdd"])
    values["temp"] = float(values["temp"])
    return Corner(name=entry["name"], kit=kit, params=dict(params), **values)


def vary(corner, name, **changes):
    """A corner equal to `corner` but for the fields given, under a new name."""
    for key, value in changes.items():
        if key not in VARIED:
            raise ConfigError(f"a corner cannot be varied in {key}; only in {', '.join(VARIED)}")
        _check_field(name, key, value)
    for key in ("vdd", "temp"):
        if key in changes:
            changes[key] = float(changes[key])
    return replace(corner, name=name, **changes)


def _check_field(label, key, value):
    if key == "process" and value not in PROCESSES:
        raise ConfigError(f"corner {label}: process {value!r} is not one of {', '.join(PROCESSES)}")
    if key in ("res", "cap", "hbt") and value not in PASSIVE_CORNERS:
        raise ConfigError(f"corner {label}: {key} {value!r} is not one of {', '.join(PASSIVE_CORNERS)}")
    if key in ("vdd", "temp") and not _is_number(value):
        raise ConfigError(f"corner {label}: {key} {value!r} is not a number")
    if key == "vdd" and value <= 0:
        raise ConfigError(f"corner {label}: vdd {value!r} is not positive")


def _is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def spice_options(path=CONFIG, root=ROOT):
    """The [spice] options of the configuration, as one .option line."""
    options = read_config(path, root).get("spice", {}).get("options")
    if not isinstance(options, str) or not options.strip():
        raise ConfigError(f"{path} has no [spice] options")
    return f".option {options.strip()}"


# Write the kit header of a plain deck

def models_folder(kit):
    check_kit(kit)
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KITS[kit]["models"]
    if not folder.is_dir():
        raise ConfigError(f"no models of {kit} in {folder}; set PDK_ROOT")
    return folder


def kit_header(corner):
    """The .lib lines, temperature and supply parameter of one corner, as signoff writes them."""
    models = models_folder(corner.kit)
    kit = KITS[corner.kit]
    names = {"process": corner.process, "res": corner.res, "cap": corner.cap, "hbt": corner.hbt,
             "diode": kit["diodes"][corner.process]}
    lines = [f"* corner {corner.name}: {corner.describe()}"]
    lines += [f".lib {models / library} {section.format(**names)}" for library, section in kit["libraries"]]
    lines += [f".include {models / name}" for name in kit["includes"]]
    lines += [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in corner.params.items()]
    return "\n".join(lines) + "\n"


# Write a configuration with more corners

def write_config(path, include, corners, root=ROOT):
    """A configuration that includes `include` and adds `corners`, read back to check it."""
    lines = [f'include = "{include}"']
    for corner in corners:
        lines += ["", "[[corner]]", f'name = "{corner.name}"', f'process = "{corner.process}"',
                  f"vdd = {corner.vdd:g}", f"temp = {corner.temp:g}"]
        lines += [f'{kind} = "{getattr(corner, kind)}"' for kind in ("res", "cap", "hbt") if getattr(corner, kind) != "typ"]
        if corner.params:
            lines.append("params = {" + ", ".join(f"{key} = {value:g}" for key, value in corner.params.items()) + "}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")
    return read_corners(path, root)


# Crossings that the locked corners leave out

def crossings(corners):
    """Fast and hot at 1.08 V, slow and cold with fast passives, fast and cold at 1.32 V with slow passives."""
    return [
        vary(corners["ff_hot"], "ff_hot_1v08", vdd=1.08),
        vary(corners["ss_cold"], "ss_cold_bcs", res="bcs", cap="bcs", hbt="bcs"),
        vary(corners["ff_cold"], "ff_cold_wcs", res="wcs", cap="wcs", hbt="wcs"),
    ]


# One-factor steps from tt

# Sheet resistance of each resistor family at the kit's slow and fast corners, in ohm per square
FAMILY_SHEETS = {"rsil": (7.98, 6.02), "rppd": (286.0, 234.0), "rhigh": (1700.0, 1020.0)}


def sensitivity_steps(tt):
    """(factor, corner) pairs, each moving one factor of tt; res and cap move together.

    A single resistor family moves by its own sheet-resistance parameter, which the kit's
    corner libraries set and a later .param overrides.
    """
    families = []
    for family, (slow, fast) in FAMILY_SHEETS.items():
        families += [(f"{family} slow", replace(tt, name=f"tt_{family}_wcs", params={f"rsh_{family}": slow})),
                     (f"{family} fast", replace(tt, name=f"tt_{family}_bcs", params={f"rsh_{family}": fast}))]
    return [
        ("passives slow", vary(tt, "tt_rc_wcs", res="wcs", cap="wcs")),
        ("passives fast", vary(tt, "tt_rc_bcs", res="bcs", cap="bcs")),
        *families,
        ("supply low", vary(tt, "tt_1v08", vdd=1.08)),
        ("supply high", vary(tt, "tt_1v32", vdd=1.32)),
        ("temperature low", vary(tt, "tt_m40c", temp=-40)),
        ("temperature high", vary(tt, "tt_105c", temp=105)),
        ("transistors slow", vary(tt, "tt_mos_ss", process="ss")),
        ("transistors fast", vary(tt, "tt_mos_ff", process="ff")),
    ]
