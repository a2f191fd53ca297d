"""Wiring capacitance per um of device width, fitted over drawn variants of the core

    python3 tools/wiring_fit.py [--report FILE]

Each variant scales the gain devices or the bleeds of circuits/ by whole fingers, is drawn by
layout/seitia_core.py and extracted by signoff, and each drain and input net of the main chain
becomes one row of the fit. The replica is left out, because inr also carries the strap to its
dummy cap.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from seitia import coupling  # noqa: E402

WORK = ROOT / "build" / "wiring_fit"
VARIANTS = [(1.0, 1.0), (0.75, 1.0), (1.25, 1.0), (1.0, 0.75), (1.0, 1.25)]  # gain, bleed
FIT_NETS = ("inp", "d1m", "d2m", "d3m")
STAGE_KEYS = ("w", "ng", "rlw", "rll", "rfw", "rfl", "rpw", "rpl")
CONFIG = """kind = "analog"
kit = "ihp-sg13g2"
name = "wiring_fit"

[[cell]]
name = "seitia_core"
layout = "{folder}/seitia_core.gds"
schematic = "{folder}/circuits/seitia_core.sp"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
"""


def read_table(circuits):
    """The size table of layout/seitia_core.py, read from seitia_chain.sp."""
    chain = (Path(circuits) / "seitia_chain.sp").read_text()
    table = []
    for number in (1, 2, 3):
        line = re.search(rf"^X{number} .* seitia_stage (.*)$", chain, re.M)
        if not line:
            raise SystemExit(f"wiring fit: seitia_chain.sp has no stage X{number}")
        given = dict(re.findall(r"(\w+)=([\d.]+)u?", line[1]))
        size = {key: float(given[key]) for key in STAGE_KEYS}
        size["ng"] = int(size["ng"])
        bleed = re.search(rf"^XB{number} .* sg13_lv_pmos w=([\d.]+)u l=\S+ ng=(\d+)", chain, re.M)
        if bleed:
            size.update(bw=float(bleed[1]), bng=int(bleed[2]))
        table.append(size)
    return table


def scaled(width, fingers, scale):
    """Width and an even finger count scaled by whole fingers, the finger width kept."""
    count = max(2, 2 * round(fingers * scale / 2))
    return round(width / fingers * count, 4), count


def write_variant(folder, table, gain, bleed):
    """A copy of circuits/ and a size table, both with the variant's widths."""
    shutil.copytree(ROOT / "circuits", folder / "circuits", dirs_exist_ok=True)
    path = folder / "circuits" / "seitia_chain.sp"
    chain = path.read_text()
    sizes = []
    for number, size in enumerate(table, 1):
        size = dict(size)
        size["w"], size["ng"] = scaled(size["w"], size["ng"], gain)
        chain = re.sub(rf"^(X{number} .* seitia_stage .*)w=\S+ ng=\d+", rf"\g<1>w={size['w']}u ng={size['ng']}", chain, flags=re.M)
        if "bw" in size:
            size["bw"], size["bng"] = scaled(size["bw"], size["bng"], bleed)
            chain = re.sub(rf"^(XB{number} .* sg13_lv_pmos )w=\S+ (l=\S+) ng=\d+", rf"\g<1>w={size['bw']}u \g<2> ng={size['bng']}",
                           chain, flags=re.M)
        sizes.append(size)
    path.write_text(chain)
    (folder / "sizes.json").write_text(json.dumps(sizes, indent=1) + "\n")


def extract(folder):
    """Draw the variant and extract it with signoff; the extracted netlist's text."""
    relative = folder.relative_to(ROOT)
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    commands = [
        ["klayout", "-zz", "-r", "layout/seitia_core.py", "-rd", f"sizes={relative}/sizes.json",
         "-rd", f"circuits={relative}/circuits", "-rd", f"out={relative}/seitia_core.gds"],
        ["signoff", "extract", "-j", "1", "--out", f"{relative}/signoff", "--to", str(relative),
         f"{relative}/seitia_core.toml", "seitia_core"],
    ]
    (folder / "seitia_core.toml").write_text(CONFIG.format(folder=relative))
    for command in commands:
        run = subprocess.run(command, cwd=ROOT, env=environment, capture_output=True, text=True)
        if run.returncode != 0:
            raise SystemExit(f"wiring fit: {' '.join(command[:2])} failed in {relative}:\n{run.stdout}{run.stderr}")
    return (folder / "seitia_core.spice").read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="Fit the wiring capacitance per um of device width over drawn variants of the core.")
    parser.add_argument("--report", type=Path, help="write the rows and the fit to this file as well")
    args = parser.parse_args(argv)

    table, rows, lines = read_table(ROOT / "circuits"), [], []
    for gain, bleed in VARIANTS:
        folder = WORK / f"gain{gain:g}_bleed{bleed:g}"
        print(f"wiring fit: drawing and extracting gain x{gain:g}, bleed x{bleed:g}", flush=True)
        write_variant(folder, table, gain, bleed)
        text = extract(folder)
        for net in FIT_NETS:
            widths = coupling.device_widths(text, net)
            farads = sum(coupling.partners(text, net).values())
            rows.append((widths, farads))
            lines.append(f"gain x{gain:g}, bleed x{bleed:g}, {net}: NMOS drain {widths['nmos_drain']:.2f} um, "
                         f"PMOS drain {widths['pmos_drain']:.2f} um, gate {widths['gate']:.2f} um, {farads * 1e15:.2f} fF")
            print(f"wiring fit: {lines[-1]}", flush=True)

    figures, residual = coupling.fit_per_um(rows)
    lines.append(f"fit: {figures['nmos_drain']:.4f} fF/um NMOS drain, {figures['pmos_drain']:.4f} fF/um PMOS drain, "
                 f"{figures['gate']:.4f} fF/um gate, {figures['net']:.2f} fF a net; "
                 f"largest residual {max(abs(residual)):.2f} fF over {len(rows)} rows")
    print(f"wiring fit: {lines[-1]}")
    if args.report:
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text("\n".join(lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
