"""The ac bench with the modes' capacitance budget on the extracted core

    python3 tools/mode_budget.py [--corner ss_hot,ff_hot_1v08] [--samples 20] [-j 1] [--scale 1]
                                 [--budget in=0,d1=20,d2=0,d3=0,out=0]

The budget of seitia/core_loads.py (times --scale) is put on both chains' nodes and on the outputs in
a copy of the project under build/mode_budget, and signoff simulates the ac bench there with the
drawn core extracted. The rows it prints are those of the copy, not a sign-off.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import chain_search  # noqa: E402
from seitia import core_loads  # noqa: E402
from seitia.project_copy import copy_project  # noqa: E402

TREE = ROOT / "build" / "mode_budget"


def parse_budget(text):
    """{node: fF} from "in=0,d1=20,...", where out is each output and the rest are chain ports."""
    budget = {}
    for item in text.split(","):
        name, _, value = item.partition("=")
        if name not in (*core_loads.MODE_BUDGET_FF, "out") or not value:
            raise SystemExit(f"mode budget: cannot read {item!r}")
        budget[name] = float(value)
    return budget


def write_tree(scale, budget=None):
    copy_project(TREE, ROOT)

    # Set and scale the budget for this copy
    if budget is None:
        budget = dict(core_loads.MODE_BUDGET_FF, out=core_loads.MODE_OUTPUT_FF)
    chains = {port: budget.get(port, 0.0) * scale for port in core_loads.MODE_BUDGET_FF}
    output_ff = budget.get("out", 0.0) * scale
    chain_search.add_mode_budget(TREE / "circuits", chains, output_ff)
    return TREE, chains, output_ff


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run the ac bench with the modes' capacitance budget.")
    parser.add_argument("--corner", default="ss_hot,ff_hot_1v08")
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--scale", type=float, default=1.0, help="multiply the budget")
    parser.add_argument("--budget", type=parse_budget, help="fF on each node in place of the budget")
    args = parser.parse_args(argv)
    if not (ROOT / "build" / "gds" / "seitia_core.gds").is_file():
        print("mode budget: no build/gds/seitia_core.gds, run make layout first", file=sys.stderr)
        return 1

    tree, chains, output_ff = write_tree(args.scale, args.budget)
    print(f"mode budget: {chains} fF on each chain, {output_ff} fF on each output", flush=True)
    command = ["signoff", "sim", "signoff/seitia.toml", "ac", "--corner", args.corner, "--samples", str(args.samples),
               "-j", str(args.jobs), "--out", "build/mb"]
    print(f"mode budget: {' '.join(command)} in {tree}", flush=True)
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    print(result.stdout, end="")
    if result.returncode not in (0, 1) or "row " not in result.stdout:
        print(result.stderr, file=sys.stderr)
        print(f"mode budget: signoff stopped with code {result.returncode}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
