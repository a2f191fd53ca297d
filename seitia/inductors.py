"""seitia inductor derivation"""

import argparse
import pathlib
import shutil
import subprocess
import sys
import tempfile

import numpy as np

from seitia import fitting, front_end, gain_search, measure
from seitia.core_loads import load_chain
from seitia.chain_deck import PROBE_TOLERANCE, simulate_corner
from seitia.chain_model import (chain_pairs, compare_facings, derive_inductances, final_inductances, largest_difference_db,
                                spiral_failures, step_overshoot_pct, transimpedance, used_inductances)
from seitia.chain_netlist import CIRCUITS, ROOT, read_topology
from seitia.inductor_report import COMPARE_TOP_HZ, MODEL_TOLERANCE_DB, report_text
from seitia import corners as corner_table
from seitia.opread import SimulationError
from seitia.stage_model import ModelError, SpiralLimitError

BUILD = ROOT / "build"
FIT_LIMIT = 1e-2


def progress(message):
    print(f"inductors: {message}", flush=True)


def _nh(value):
    return "none" if value is None else f"{value * 1e9:.2f}"


def parse_holds(items):
    holds = {}
    for item in items:
        port, _, value = item.partition("=")
        if not port or not value:
            raise ModelError(f"--hold takes PORT=VOLTS, not {item!r}")
        holds[port.lower()] = value
    return holds


def circuits_commit():
    """The last commit that changed circuits/, marked if the working copy differs from it."""
    try:
        commit = subprocess.run(["git", "log", "-1", "--format=%h", "--", "circuits"], cwd=ROOT, capture_output=True, text=True, check=True)
        changed = subprocess.run(["git", "status", "--porcelain", "--", "circuits"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return ""
    mark = " with uncommitted changes" if changed.stdout.strip() else ""
    return f" from the circuits of commit {commit.stdout.strip()}{mark}" if commit.stdout.strip() else ""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Derive seitia's spirals and write the inductor report.")
    parser.add_argument("--report", type=pathlib.Path, required=True, help="Markdown report to write")
    table = corner_table.read_corners()
    parser.add_argument("--corners", nargs="+", default=list(table), choices=list(table), help="tt always runs")
    parser.add_argument("--hold", action="append", default=[], metavar="PORT=VOLTS", help="DC level of a chain port held at AC ground")
    parser.add_argument("--workers", type=int, default=4, help="whole-front-end pulse runs at once")
    args = parser.parse_args(argv)
    names = ["tt"] + [name for name in args.corners if name != "tt"]

    try:
        holds = parse_holds(args.hold)
        runs = {}
        BUILD.mkdir(exist_ok=True)
        with tempfile.TemporaryDirectory(dir=BUILD, prefix="inductors_") as folder:
            # Copy the circuits so that an edit during the run cannot mix two versions
            circuits = pathlib.Path(folder) / "circuits"
            shutil.copytree(CIRCUITS, circuits)

            # Load the chain as the signed-off front end loads it
            # seitia_open's wire loads and the drawn core's extracted wiring and finger fringe sit
            # outside seitia_chain.sp, so the copy carries them as parts of the chain.
            loads = load_chain(circuits)
            progress(f"chain loads outside its netlist: {len(loads)}, {sum(value for *_, value in loads):.1f} fF in all")
            topology = read_topology(circuits)
            used = used_inductances(topology)
            progress("spirals in seitia.sp: " + ", ".join(f"{s.name} {_nh(s.inductance)} nH" for s in topology.spirals))

            # Simulate one corner at a time
            for name in names:
                progress(f"ngspice at {name}")
                runs[name] = simulate_corner(topology, table[name], pathlib.Path(folder) / name, circuits, holds)
                worst = max(stage.probe_error for stage in runs[name].stages)
                progress(f"  stage models within {worst * 100:.2f} % of their probes")
                if worst > PROBE_TOLERANCE:
                    raise ModelError(f"a stage model differs from its probe by {worst * 100:.1f} % at {name}")

        # Compare the model with ngspice at tt
        tt = runs["tt"]
        difference = largest_difference_db(tt.freq, transimpedance(topology, tt, used, tt.freq), tt.zt, COMPARE_TOP_HZ)
        progress(f"model against ngspice at tt: {difference:.3f} dB at most up to {COMPARE_TOP_HZ / 1e9:g} GHz")
        if difference > MODEL_TOLERANCE_DB:
            raise ModelError(f"the model differs from ngspice by {difference:.2f} dB at tt")

        # Derive the spirals at tt, damped on the whole front end, and compare the orders
        progress(f"deriving the spirals at tt, with the whole front end's step at {', '.join(table)}")
        steps = front_end.FrontEndSteps(table, args.workers)
        derivations = derive_inductances(topology, tt, overshoot=steps)
        final = final_inductances(topology, derivations)
        step_table = steps.overshoots(final)
        chain_step = step_overshoot_pct(topology, tt, final)
        progress("  whole front end's step overshoot: " + ", ".join(f"{name} {value:.2f} %" for name, value in step_table.items()))
        for k, d in enumerate(derivations, 1):
            exact = None if d.exact is None else d.exact.inductance
            progress(f"  stage {k}: exact {_nh(exact)}, equation 5.4 {_nh(d.estimate)}, derived {_nh(d.final)} (nH)")
        progress("comparing the two orders of resistors and spiral")
        facings = compare_facings(topology, tt, derivations)
        for k, (_, chosen) in enumerate(facings, 1):
            progress(f"  stage {k}: spiral on the {chosen.facing} side, {chosen.bandwidth_hz / 1e9:.2f} GHz")

        # Fit every corner's response
        fits = {}
        for name, run in runs.items():
            fit = fitting.fit_response(run.freq, run.zt)
            progress(f"fit at {name}: order {len(fit.all_poles())}, {fit.error * 100:.4f} % at most")
            if fit.error > FIT_LIMIT:
                raise ModelError(f"no fit within {FIT_LIMIT * 100:g} % at {name}")
            owned = {}
            for pole, shares in chain_pairs(topology, run, used):
                owned.setdefault(int(np.argmax(shares)), pole)
            rates = [stage.r / inductance for stage, inductance in zip(run.stages, used)]
            fits[name] = (fit, fitting.stage_fits(fit, rates, owned))

        # Search the largest transimpedance
        searches, cache = {}, {}
        for name in ("tt", "ss_cold"):
            if name in runs:
                progress(f"largest transimpedance at {gain_search.BANDWIDTH_TARGET_HZ / 1e9:g} GHz, {name}")
                searches[name] = gain_search.largest_transimpedance(topology, tt, runs[name], cache)

        # Write the report, then fail on any spiral over the limit
        failures = spiral_failures(topology, derivations)
        args.report.parent.mkdir(parents=True, exist_ok=True)
        args.report.write_text(report_text(topology, runs, derivations, facings, fits, searches, failures, circuits_commit(),
                                                step_table, chain_step))
        progress(f"wrote {args.report}")
        if failures:
            raise SpiralLimitError("; ".join(failures))
    except (ModelError, SimulationError, measure.MeasureError) as error:
        print(f"inductors: FAILED: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
