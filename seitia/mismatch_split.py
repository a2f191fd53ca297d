"""Mismatch of one block at a time"""

import argparse
import math
import re
import shutil
import statistics
import subprocess
import sys
from pathlib import Path

from seitia import corner_runs, corners

ROOT = corners.ROOT
RUNS = Path("build/mismatch_split")
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rsil", "rhigh", "cap_cmim")
CHAIN_PARTS = {"XM1": "mm_stage", "XRL": "mm_res", "XRF": "mm_res", "XRP": "mm_res",
               "XB1": "mm_bleed", "XB2": "mm_bleed"}
BLOCK_SWITCH = {"seitia_servo": "mm_servo", "seitia_offset_loop": "mm_loop",
                "seitia_buffer": "mm_buffer", "seitia_core": "mm_dummy"}
SWITCHES = ("mm_main", "mm_replica", "mm_stage", "mm_res", "mm_bleed") + tuple(BLOCK_SWITCH.values())

# Each group turns on the switches that start with a name it gives, and leaves every other device
# matched. The bias devices have a switch each (mm_bias_xm1 and so on).
GROUPS = {
    "all": SWITCHES + ("mm_bias",),
    "none": (),
    "chain_devices_main": ("mm_main", "mm_stage"),
    "chain_devices_replica": ("mm_replica", "mm_stage"),
    "chain_resistors": ("mm_main", "mm_replica", "mm_res"),
    "bleeds": ("mm_main", "mm_replica", "mm_bleed"),
    "bias": ("mm_bias",),
    "bias_copy": ("mm_bias_xm1", "mm_bias_xm2"),
    "bias_resistor": ("mm_bias_xrb",),
    "bias_ota": ("mm_bias_xma", "mm_bias_xmb", "mm_bias_xmc", "mm_bias_xmd", "mm_bias_xmt"),
    "bias_mirror": ("mm_bias_xm3", "mm_bias_xm4"),
    "bias_output": ("mm_bias_xm5", "mm_bias_xmn"),
    "servo": ("mm_servo",),
    "offset_loop": ("mm_loop",),
    "buffer": ("mm_buffer",),
}
FIGURES = ("zt_dbohm", "bw_ghz", "peaking_db", "vb1_v", "vb2_v", "load1_v", "load2_v", "load3_v")


class SplitError(RuntimeError):
    """A netlist that cannot be switched, or a run that cannot be read."""


# Switch each kit device's mismatch by a parameter

def device_of(line):
    """The kit device that an instance line places, or None."""
    words = line.split("$", 1)[0].split()
    if not words or not words[0].upper().startswith("X"):
        return None
    for word in words[1:]:
        if "=" in word:
            break
        if word in KIT_DEVICES:
            return word
    return None


def switch_line(line, expression):
    """The instance line with mm_ok set from the expression, ahead of any comment."""
    body, hash_, comment = line.partition("$")
    if "mm_ok" in body:
        raise SplitError(f"instance already sets mm_ok: {line.strip()}")
    body = body.rstrip() + f" mm_ok={{{expression}}}"
    return body + (" " + hash_ + comment if hash_ else "")


def switch_netlist(text):
    """The netlist with every kit device's mismatch on a switch, and the chain's side passed down."""
    lines = text.splitlines()
    out = []
    block = None
    switched = 0
    bias_switches = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            block = words[1]
            # The chain and stage take the side of the core they sit in
            if block in ("seitia_chain", "seitia_stage"):
                line = line + " side=1"
        elif words and words[0].lower() == ".ends":
            block = None
        elif block == "seitia_chain" and "seitia_stage" in line.split("$", 1)[0].split():
            line = line.split("$", 1)[0].rstrip() + " side={side}"
        elif block == "seitia_core" and words and words[0] in ("Xmain", "Xreplica"):
            line = line + (" side={mm_main}" if words[0] == "Xmain" else " side={mm_replica}")

        if device_of(line) and block is not None:
            name = line.split()[0]
            if block in ("seitia_stage", "seitia_chain"):
                if name not in CHAIN_PARTS:
                    raise SplitError(f"no switch for {name} in {block}")
                line = switch_line(line, f"{CHAIN_PARTS[name]}*side")
            elif block == "seitia_bias":
                line = switch_line(line, f"mm_bias_{name.lower()}")
                bias_switches.append(f"mm_bias_{name.lower()}")
            elif block in BLOCK_SWITCH:
                line = switch_line(line, BLOCK_SWITCH[block])
            else:
                raise SplitError(f"no switch for block {block}")
            switched += 1
        out.append(line)
    return "\n".join(out) + "\n", switched, bias_switches


def write_tree(group, root=ROOT, runs=RUNS):
    """A copy of the project's circuits and benches with only the group's mismatch switched on."""
    if group not in GROUPS:
        raise SplitError(f"no group {group}")
    tree = root / runs / group
    if tree.exists():
        shutil.rmtree(tree)
    tree.mkdir(parents=True)
    for folder in ("benches", "signoff"):
        shutil.copytree(root / folder, tree / folder)
    (tree / "seitia").symlink_to(root / "seitia")

    total = 0
    names = list(SWITCHES)
    texts = {}
    (tree / "circuits").mkdir()
    for source in sorted((root / "circuits").glob("*.sp")):
        texts[source.name], switched, bias_switches = switch_netlist(source.read_text())
        total += switched
        names += bias_switches
    if total == 0 or "seitia.sp" not in texts:
        raise SplitError("no kit device, or no top level, was found in circuits/")

    # Set the switches at the top level
    on = [name for name in names if name.startswith(GROUPS[group])]
    values = "\n".join(f".param {name}={int(name in on)}" for name in names)
    texts["seitia.sp"] = f"* seitia front end, mismatch switched for the group {group}\n{values}\n" + texts["seitia.sp"]
    for name, text in texts.items():
        (tree / "circuits" / name).write_text(text)
    return tree


# Run the ac bench over the samples and read each sample

def run_group(group, corner, samples, jobs, root=ROOT, runs=RUNS):
    tree = write_tree(group, root, runs)
    out = "build/ms"
    command = ["signoff", "sim", "signoff/seitia.toml", "ac", "--corner", corner, "--samples", str(samples),
               "--schematic", "-j", str(jobs), "--out", out]
    print(f"{group}: {' '.join(command)} in {tree}", flush=True)
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    if result.returncode not in (0, 1):
        raise SplitError(f"{group} stopped with code {result.returncode}:\n{result.stdout}{result.stderr}")
    folder = tree / out / "spec" / "ac"
    return [read_sample(folder / f"{corner}_sample_{index}") for index in range(1, samples + 1)]


def read_sample(run):
    figures = {}
    for name in ("run.log", "post.log"):
        path = run / name
        if not path.is_file():
            raise SplitError(f"no {name} in {run}")
        figures.update(corner_runs.read_printed(path.read_text()))
    missing = [name for name in FIGURES if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise SplitError(f"{run} printed no usable {', '.join(missing)}")
    return figures


def spread(values):
    if len(values) < 2:
        raise SplitError("a spread needs two samples or more")
    return min(values), max(values), statistics.stdev(values)


def table(results):
    lines = ["| Group | " + " | ".join(f"{name} sigma" for name in FIGURES) + " |",
             "|---|" + "---|" * len(FIGURES)]
    for group, samples in results.items():
        sigmas = [spread([sample[name] for sample in samples])[2] for name in FIGURES]
        lines.append(f"| {group} | " + " | ".join(f"{value:.4g}" for value in sigmas) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ff_hot_1v08")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--groups", default=",".join(GROUPS))
    parser.add_argument("--report")
    parser.add_argument("--label", default="", help="the commit that the runs were made on")
    args = parser.parse_args(argv)

    results = {}
    for group in args.groups.split(","):
        results[group] = run_group(group, args.corner, args.samples, args.jobs)
        print(table({group: results[group]}).splitlines()[-1], flush=True)
    text = table(results)
    print(text)
    if args.report:
        heading = (f"# Mismatch by block\n\nGenerated by `make mismatch-split` (python3 -m seitia.mismatch_split) "
                   f"{args.label}: the ac testbench at {args.corner} over {args.samples} fixed-seed samples on the "
                   "schematic netlists, with mismatch switched on in one group of devices at a time. Each column "
                   "is the standard deviation over the samples.\n\n")
        Path(args.report).write_text(heading + text + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
