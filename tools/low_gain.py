"""The low-gain split of the chain, evaluated on a copy of the project

    python3 tools/low_gain.py [--corner tt,ss_cold,...] [--form ideal,switched] [-j 3]
                              [--samples 20] [--report doc/low-gain.md --label TEXT]

seitia has no low-gain mode: this tool asks what one would reach before any is built. Each form puts
the plan's split on both chains in a copy of the project under build/low_gain, at the top level
beside the extracted core, with a parameter glo (1 is low gain):

- none: the circuit as it is; glo reaches nothing.
- ideal: R1 from d1 to the input of each chain and R2 between d2m and d2r, present only when glo is 1,
  through ideal switches that carry no capacitance.
- switched: the same resistors through transmission gates of sg13_lv devices, gated from vdd and vss,
  each as wide as its share of the split needs at ss_cold by the switch deck (switch_widths).

The ideal form's high gain is the circuit as it is, so its step is taken against the form none.

signoff simulates the deck benches/low_gain.sp of the copy (ac response, and 1 ns pulses from 10 uA to
2 mA) at each corner in both modes, and with --schematic at tt and ss_cold, where the stage 2 device of
the main chain can be probed, its least drain current. The rows that it prints are the copy's, not a
sign-off.
"""

import argparse
import math
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import chain_search  # noqa: E402
from seitia import corners, measure, opread  # noqa: E402
from seitia.project_copy import copy_project  # noqa: E402
from seitia.benchpost import PULSE_START, PULSE_WINDOW  # noqa: E402

TREE = ROOT / "build" / "low_gain"

# The split, chosen by runs by hand on the schematic core at tt and ss_cold (not kept); the report
# gives what it reaches on the extracted core
R1_OHM = 250.0  # d1 to the input, in parallel with the stage 1 feedback, each chain
R2_OHM = 50.0  # d2m to d2r, a differential shunt at stage 3's gates

# Each transmission gate is sized for a quarter of its resistor at ss_cold, from the switch deck's
# on-resistance there: a 10 um sg13_lv NMOS gated from vdd at a 0.5 V node and a 10 um PMOS gated
# from vss at a 0.6 V node (about the levels of the input and of d1 and d2), L = 0.13 um.
SHARE = 0.25
SIZING_CORNER = "ss_cold"
SWITCH_TEST_UM = 10.0


def gate_width_um(ohm, nmos_ohm_um, pmos_ohm_um):
    """Width of each device of a gate whose NMOS and PMOS together give `ohm`."""
    return (1.0 / nmos_ohm_um + 1.0 / pmos_ohm_um) ** -1 / ohm


def switch_deck(corner):
    """On-resistance of each switch device and the off capacitance of one terminal, at one corner."""
    w = f"{SWITCH_TEST_UM:g}u"
    junction = chain_search.junctions(SWITCH_TEST_UM, 4)
    return "\n".join([
        f"* sg13_lv switches at {corner.name}",
        corners.kit_header(corner),
        "Vdd vdd 0 {vdd}",
        "Vna na 0 0.5", "Vnb nb 0 0.49",
        f"XMn na vdd nb 0 sg13_lv_nmos w={w} l=0.13u ng=4 {junction}",
        "Vpa pa 0 0.6", "Vpb pb 0 0.59",
        f"XMp pa 0 pb vdd sg13_lv_pmos w={w} l=0.13u ng=4 {junction}",
        "Voff x 0 0.5 ac 1", "Vy y 0 0.5",
        f"XMo x 0 y 0 sg13_lv_nmos w={w} l=0.13u ng=4 {junction}",
        ".control", "set num_threads=1", "op",
        "let nmos_ohm = 0.01 / abs(i(Vna))", "let pmos_ohm = 0.01 / abs(i(Vpa))",
        "print nmos_ohm pmos_ohm",
        "ac lin 1 1g 1g", "let off_f = abs(imag(i(Voff))) / (2 * pi * 1e9)", "print off_f",
        ".endc", ".end", ""])


def switch_figures(names, folder):
    """{corner: {nmos_ohm_um, pmos_ohm_um, off_ff_per_um}} from the switch deck at each corner."""
    all_corners = corners.read_corners()
    result = {}
    for name in names:
        try:
            log = opread.run_deck(switch_deck(all_corners[name]), Path(folder) / name, "switch")
            values = opread.read_figures(log, ("nmos_ohm", "pmos_ohm", "off_f"))
        except opread.SimulationError as error:
            raise EvaluationError(f"switch deck at {name}: {error}") from error
        result[name] = {"nmos_ohm_um": values["nmos_ohm"] * SWITCH_TEST_UM, "pmos_ohm_um": values["pmos_ohm"] * SWITCH_TEST_UM,
                        "off_ff_per_um": values["off_f"] * 1e15 / SWITCH_TEST_UM}
    return result


def switch_widths(sizing):
    """Each gate's device width from the switch figures at the sizing corner."""
    n, p = sizing["nmos_ohm_um"], sizing["pmos_ohm_um"]
    return {"r1": gate_width_um(SHARE * R1_OHM, n, p), "r2": gate_width_um(SHARE * R2_OHM, n, p)}

AMPS_A = (10e-6, 50e-6, 100e-6, 200e-6, 400e-6, 700e-6, 1e-3, 1.5e-3, 2e-3)
LINEAR_DB = 1.0
FORMS = ("none", "ideal", "switched")
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "ff_hot_1v08", "ss_cold_bcs")
DRAIN_CORNERS = ("tt", "ss_cold")
# Benches of the project run on the ideal form in both modes, and the figures read from each
# (the supply gain comes from the bench's post script, in signoff's summary line; the offset loop's
# margins from the run's log, because the summary line of the loop bench is shortened)
EXTRA = {"supply": ("gain_db",), "loop": ("dc_gain_dark_db", "pm_dark_deg", "pm_ambient_deg", "pm_ceiling_deg")}
MARGINS = ("pm_dark_deg", "pm_ambient_deg", "pm_ceiling_deg")


class EvaluationError(RuntimeError):
    """A run that failed or printed less than the evaluation needs."""


def amp_name(amp):
    return f"{round(amp * 1e6)}u"


def ideal_lines():
    on = "{glo > 0.5 ? %g : 1e12}"
    return [
        "* low-gain split, ideal switches",
        f"R1m d1m inp {on % R1_OHM}",
        f"R1r d1r inr {on % R1_OHM}",
        f"R2 d2m d2r {on % R2_OHM}",
    ]


def gate(name, a, b, width_um):
    """A transmission gate from a to b: NMOS gated by gon, PMOS by gof, even fingers of 5 um at most.

    The drains, the inner diffusions that the fingers share, face a."""
    fingers = max(2, 2 * math.ceil(width_um / 10.0))
    w = f"{width_um:.2f}u"
    junction = chain_search.junctions(width_um, fingers)
    return [
        f"XN{name} {a} gon {b} vss sg13_lv_nmos w={w} l=0.13u ng={fingers} {junction}",
        f"XP{name} {a} gof {b} vdd sg13_lv_pmos w={w} l=0.13u ng={fingers} {junction}",
    ]


def switched_lines(widths):
    lines = [
        "* low-gain split, transmission gates driven from glo (ideal drivers)",
        "Egon gon vss vdd vss {glo}",
        "Egof gof vss vdd vss {1 - glo}",
    ]
    lines += gate("1m", "d1m", "s1m", widths["r1"]) + [f"R1m s1m inp {R1_OHM:g}"]
    lines += gate("1r", "d1r", "s1r", widths["r1"]) + [f"R1r s1r inr {R1_OHM:g}"]
    lines += gate("2", "d2m", "s2", widths["r2"]) + [f"R2 s2 d2r {R2_OHM:g}"]
    return lines


def form_lines(form, widths=None):
    if form == "switched":
        return switched_lines(widths)
    return {"none": lambda: ["* no low-gain split"], "ideal": ideal_lines}[form]()


def deck_text(drain=False):
    """The bench: ac response in the mode that glo sets, then the pulses."""
    lines = [
        "seitia low-gain split",
        ".include ../circuits/seitia.sp",
        ".include load.sp",
        ".param glo = 0",
        "* glo reaches the split in the copy's top level; this resistor lets every form take it",
        "Rglo glo_ref 0 {1k * (1 + glo)}",
        "",
        "Iphoto 0 inp dc 0 ac 1 pulse(0 10u 2n 100p 100p 900p 100n)",
        "Cpd inp 0 150f",
        "Xdut inp outp outn vdd 0 seitia",
        "Xloadp outp vdd 0 seitia_next_stage",
        "Xloadn outn vdd 0 seitia_next_stage",
        "Vdd vdd 0 {vdd}",
        "",
        ".control",
        "set num_threads=1",
        "ac dec 50 1meg 30g",
        "let zt = db(v(outp) - v(outn))",
        "meas ac zt_1mhz_dbohm find zt at=1meg",
        "meas ac zt_10mhz_dbohm find zt at=10meg",
        "meas ac zt_dbohm find zt at=100meg",
        "meas ac zt_max_dbohm max zt",
        "let zt_edge = zt_dbohm - 3",
        "meas ac bw_hz when zt=zt_edge fall=last",
    ]
    probe = "@n.xdut.xopen.xcore.xmain.x2.xm1.nsg13_lv_nmos[ids]"
    saved = "v(outp) v(outn) v(xdut.xopen.d1m)" + (f" {probe}" if drain else "")
    for amp in AMPS_A:
        name = amp_name(amp)
        lines += [
            f"alter @iphoto[pulse] = [ 0 {amp:g} 2n 100p 100p 900p 100n ]",
            f"save {saved}",
            "tran 2p 6n",
            "let out = v(outp) - v(outn)",
            "let d1 = v(xdut.xopen.d1m)",
            f"wrdata pulse_{name}.dat out d1",
        ]
        if drain:
            lines += [f"let i2 = {probe}", f"meas tran i2_least_{name}_a min i2", f"meas tran i2_rest_{name}_a find i2 at=1.9n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def write_tree(form, widths=None):
    tree = copy_project(TREE / form, ROOT)

    top = tree / "circuits" / "seitia.sp"
    text, count = re.subn(r"^\.ends seitia_open", "\n".join(form_lines(form, widths)) + "\n.ends seitia_open", top.read_text(),
                          flags=re.MULTILINE)
    if count != 1:
        raise EvaluationError("seitia.sp has no single .ends seitia_open")
    top.write_text(".param glo = 0\n" + text)
    for bench in EXTRA:
        deck = tree / "benches" / f"{bench}.sp"
        title, _, rest = deck.read_text().partition("\n")
        deck.write_text(f"{title}\n.param glo = 0\nRglo glo_ref 0 {{1k * (1 + glo)}}\n{rest}")
    (tree / "benches" / "low_gain.sp").write_text(deck_text())
    (tree / "benches" / "low_gain_drain.sp").write_text(deck_text(drain=True))
    config = tree / "signoff" / "seitia.toml"
    config.write_text(config.read_text() + "\n".join([
        "", "[[bench]]", 'name = "low_gain"', 'deck = "benches/low_gain.sp"',
        "", "[[bench]]", 'name = "low_gain_drain"', 'deck = "benches/low_gain_drain.sp"', ""]))
    return tree


def parse_printout(text, bench, corner):
    """{name: value} of the one summary line that signoff printed for bench at corner."""
    found = []
    for line in text.splitlines():
        if line.startswith(f"{bench} {corner}") and ":" in line:
            body = line.split(":", 1)[1]
            values = {}
            for item in body.split(","):
                name, _, value = item.strip().partition("=")
                try:
                    values[name] = float(value)
                except ValueError as error:
                    raise EvaluationError(f"cannot read {item!r} in: {line}") from error
            found.append(values)
    if len(found) != 1:
        raise EvaluationError(f"signoff printed {len(found)} summaries of {bench} at {corner}:\n{text}")
    return found[0]


def simulate(tree, bench, corner, glo, schematic=False):
    """signoff sim of one bench at one corner in one mode, into a fresh folder of the copy.

    Returns the command, its exit code, its printout and the run folder."""
    out = tree / f"build/lg/{bench}.{corner}.glo{glo}"
    if out.exists():
        shutil.rmtree(out)
    command = ["signoff", "sim", "signoff/seitia.toml", bench, "--corner", corner, "--at", f"glo={glo}",
               "--samples", "0", "-j", "1", "--out", str(out.relative_to(tree))]
    if schematic:
        command.append("--schematic")
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    return f"{' '.join(command)} in {tree}", result.returncode, result.stdout + result.stderr, out


def run(tree, bench, corner, glo, schematic=False):
    """The low-gain deck's printed figures and its folder; any exit but 0 stops the evaluation."""
    command, code, text, out = simulate(tree, bench, corner, glo, schematic)
    if code != 0:
        raise EvaluationError(f"{command} stopped with code {code}:\n{text}")
    return parse_printout(text, bench, corner), out


def pulse_file(folder, amp):
    found = sorted(Path(folder).rglob(f"pulse_{amp_name(amp)}.dat"))
    if len(found) != 1:
        raise EvaluationError(f"{len(found)} files pulse_{amp_name(amp)}.dat under {folder}")
    return found[0]


def log_figures(tree, bench, corner, glo):
    """Every 'name = number' line of one run's log; signoff's summary line shortens long lists.

    A bench whose row misses exits with 1 and is still read; any other failure stops the evaluation."""
    command, code, text, out = simulate(tree, bench, corner, glo)
    logs = sorted(out.rglob("run.log"))
    if code not in (0, 1) or len(logs) != 1:
        raise EvaluationError(f"{command} stopped with code {code} and {len(logs)} logs:\n{text}")
    if bench == "supply":
        return parse_printout(text, bench, corner)
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(\w+)\s*=\s*([-+0-9.eE]+)\s*$", logs[0].read_text(), re.MULTILINE)}


def figures(values, folder):
    """The row figures of one run: response, errors against linear, largest linear current."""
    zt_ohm = 10 ** (values["zt_dbohm"] / 20)
    errors, times = {}, {}
    d1_mv = None
    for amp in AMPS_A:
        try:
            time, (out, d1) = measure.read_wrdata(pulse_file(folder, amp), 2)
            height, times[amp] = measure.pulse_peak(time, out, PULSE_START, PULSE_START + PULSE_WINDOW)
        except measure.MeasureError as error:
            raise EvaluationError(f"{folder}, {amp_name(amp)}: {error}") from error
        errors[amp] = 20 * math.log10(height / (zt_ohm * amp))
        if amp == 1e-3:
            rest = float(np.mean(d1[time < PULSE_START][-20:]))
            d1_mv = 1e3 * (float(np.min(d1)) - rest)
    name_1m = amp_name(1e-3)
    return {
        "zt_1mhz": values["zt_1mhz_dbohm"], "zt_10mhz": values["zt_10mhz_dbohm"], "zt": values["zt_dbohm"],
        "peaking": max(0.0, values["zt_max_dbohm"] - values["zt_dbohm"]), "bw_ghz": values["bw_hz"] / 1e9,
        "errors": errors, "reach_a": largest_linear(errors),
        "skew_ps": 1e12 * abs(times[1e-3] - times[50e-6]),
        "d1_mv": d1_mv,
        "i2_least_ma": 1e3 * values[f"i2_least_{name_1m}_a"] if f"i2_least_{name_1m}_a" in values else None,
        "i2_rest_ma": 1e3 * values[f"i2_rest_{name_1m}_a"] if f"i2_rest_{name_1m}_a" in values else None,
    }


def largest_linear(errors, limit=LINEAR_DB):
    """The largest pulse within `limit` dB of linear, interpolated between the amplitudes run."""
    amps = sorted(errors)
    last = amps[0]
    for low, high in zip(amps, amps[1:]):
        if abs(errors[high]) > limit:
            e0, e1 = abs(errors[low]), abs(errors[high])
            return low + (high - low) * (limit - e0) / (e1 - e0)
        last = high
    return last


def high_gain_form(form):
    """The form whose glo = 0 runs give this form's high gain: an ideal switch that is open is absent."""
    return "none" if form == "ideal" else form


def modes(form):
    return {"none": (0,), "ideal": (1,), "switched": (0, 1)}[form]


def evaluate(forms, corner_names, jobs, widths):
    trees = {form: write_tree(form, widths) for form in forms}
    jobs_list = [(form, corner, glo, False) for form in forms for corner in corner_names for glo in modes(form)]
    jobs_list += [(form, corner, 1, True) for form in forms if form != "none" for corner in DRAIN_CORNERS if corner in corner_names]
    jobs_list += [(form, corner, 0, True) for form in forms if form == "none" for corner in DRAIN_CORNERS if corner in corner_names]
    jobs_list += [("ideal", corner, glo, bench) for bench in EXTRA if "ideal" in forms for corner in corner_names
                  for glo in (0, 1)]

    def one(job):
        form, corner, glo, drain = job
        if drain in EXTRA:
            print(f"low gain: {form} {drain} {corner} glo={glo}", flush=True)
            values = log_figures(trees[form], drain, corner, glo)
            if drain == "loop" and "dc_gain_dark_db" in values and values["dc_gain_dark_db"] <= 0:
                # an offset loop whose gain never reaches 0 dB has no crossing and no margin to print
                return job, {"dc_gain_dark_db": values["dc_gain_dark_db"], "failed": "no crossing"}
            missing = [name for name in EXTRA[drain] if name not in values]
            if missing:
                return job, {"failed": f"printed no {', '.join(missing)}"}
            return job, {name: values[name] for name in EXTRA[drain]}
        bench = "low_gain_drain" if drain else "low_gain"
        print(f"low gain: {form} {bench} {corner} glo={glo}", flush=True)
        return job, figures(*run(trees[form], bench, corner, glo, schematic=drain))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, jobs_list))


def sampled_bandwidth(form, corner, samples, jobs=1):
    """The ac bench over mismatch samples in high gain (glo = 0) with the form's switches present."""
    tree = TREE / form
    out = f"build/lg/ac_samples.{corner}"
    command = ["signoff", "sim", "signoff/seitia.toml", "ac", "--corner", corner, "--samples", str(samples),
               "-j", str(jobs), "--out", out]
    print(f"low gain: {' '.join(command)} in {tree}", flush=True)
    result = subprocess.run(command, cwd=tree, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if result.returncode not in (0, 1):
        raise EvaluationError(f"{' '.join(command)} stopped with code {result.returncode}:\n{text}")
    table = tree / out / "spec" / "values.csv"
    rows = [line.split(",") for line in table.read_text().splitlines()[1:]] if table.is_file() else []
    values = [float(row[2]) for row in rows
              if row[0] == "bandwidth_mismatch" and row[1].startswith(f"{corner} sample ")]
    if len(values) != samples:
        raise EvaluationError(f"{table} holds {len(values)} of {samples} samples' bandwidth:\n{text}")
    return {"least": min(values), "most": max(values), "mean": float(np.mean(values)),
            "below_4": sum(v < 4 for v in values), "command": " ".join(command)}


def report(results, forms, corners, label, sampled=None, command="python3 tools/low_gain.py", switches=None,
           widths=None):
    lines = [
        "# Low-gain split, evaluated",
        "",
        f"Generated by `{command}` {label}. Each figure is a `signoff sim` run of the deck",
        "benches/low_gain.sp in a copy of the project with the split added at the top level beside the",
        "extracted core (tools/low_gain.py); the drain currents come from the same deck on the schematic",
        "core (`--schematic`), where the stage 2 device can be probed. No figure here is a sign-off row.",
        "",
        f"Split: R1 = {R1_OHM:g} ohm from d1 to the input of each chain, R2 = {R2_OHM:g} ohm from d2m to d2r.",
        f"Switched form: transmission gates of {widths['r1']:.0f} um (R1) and {widths['r2']:.0f} um (R2)",
        f"per device, L = 0.13 um, a quarter of each resistor at {SIZING_CORNER} by the switch deck below.",
        "",
        f"Switch deck (ngspice on the kit's models, {SWITCH_TEST_UM:g} um devices, figures per um): NMOS gated from vdd at",
        "0.5 V, PMOS gated from vss at 0.6 V, and one terminal of an NMOS that is off, at 1 GHz.",
        "",
        "| Corner | NMOS kOhm um | PMOS kOhm um | Gate of both kOhm um | Off terminal fF/um | Gate Ron x Coff ps |",
        "|---|---|---|---|---|---|",
    ]
    for corner, f in (switches or {}).items():
        both = gate_width_um(1.0, f["nmos_ohm_um"], f["pmos_ohm_um"])
        lines.append(f"| {corner} | {f['nmos_ohm_um'] / 1e3:.2f} | {f['pmos_ohm_um'] / 1e3:.2f} | {both / 1e3:.2f} | "
                     f"{f['off_ff_per_um']:.3f} | {both * 2 * f['off_ff_per_um'] * 1e-3:.2f} |")
    lines.append("")
    for form in forms:
        lines += [f"## Form: {form}", ""]
        if form != high_gain_form(form):
            lines += [f"Its step is taken against the form {high_gain_form(form)} at the same corner.", ""]
        lines += [
                  "| Corner | glo | Zt 1 MHz | Zt 10 MHz | Zt 100 MHz | Step | BW GHz | Peaking dB | 1 mA error dB | "
                  "2 mA error dB | Within 1 dB to | Skew 50 uA to 1 mA ps | d1 at 1 mA mV |",
                  "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
        for corner in corners:
            high = results[(high_gain_form(form), corner, 0, False)]
            for glo in modes(form):
                f = results[(form, corner, glo, False)]
                step = high["zt"] - f["zt"]
                lines.append(
                    f"| {corner} | {glo} | {f['zt_1mhz']:.2f} | {f['zt_10mhz']:.2f} | {f['zt']:.2f} | {step:.2f} | "
                    f"{f['bw_ghz']:.3f} | {f['peaking']:.2f} | {f['errors'][1e-3]:+.2f} | {f['errors'][2e-3]:+.2f} | "
                    f"{1e6 * f['reach_a']:.0f} uA | {f['skew_ps']:.0f} | {f['d1_mv']:.0f} |")
        lines.append("")
        drains = [(corner, glo, results[(form, corner, glo, True)]) for corner in DRAIN_CORNERS for glo in (0, 1)
                  if (form, corner, glo, True) in results]
        if drains:
            lines += ["Schematic core, 1 mA pulse: stage 2 of the main chain", "",
                      "| Corner | glo | Resting drain current mA | Least mA | d1 excursion mV | 1 mA error dB |",
                      "|---|---|---|---|---|---|"]
            for corner, glo, f in drains:
                lines.append(f"| {corner} | {glo} | {f['i2_rest_ma']:.2f} | {f['i2_least_ma']:.2f} | {f['d1_mv']:.0f} | "
                             f"{f['errors'][1e-3]:+.2f} |")
            lines.append("")
    extras = [(key, value) for key, value in results.items() if key[3] in EXTRA]
    if extras:
        lines += ["## Supply and loops, ideal form", "",
                  "Each row is the project's bench (benches/supply.sp, benches/loop.sp) in the copy, run with "
                  "`--at glo=0` and `--at glo=1`. Where the offset loop's gain at 1 Hz is below 0 dB, the loop has "
                  "no crossing and no margin.", "",
                  "| Corner | glo | Supply to output dB (1 MHz to 1 GHz) | Offset loop gain at 1 Hz, dark, dB | "
                  "Offset loop margin dark, ambient, ceiling deg |", "|---|---|---|---|---|"]
        for corner in corners:
            for glo in (0, 1):
                supply = results.get(("ideal", corner, glo, "supply"), {})
                loop = results.get(("ideal", corner, glo, "loop"), {})
                s_text = supply.get("failed") or f"{supply['gain_db']:.2f}"
                g_text = f"{loop['dc_gain_dark_db']:.1f}" if "dc_gain_dark_db" in loop else ""
                o_text = loop.get("failed") or ", ".join(f"{loop[k]:.1f}" for k in MARGINS)
                lines.append(f"| {corner} | {glo} | {s_text} | {g_text} | {o_text} |")
        lines.append("")
    for form, corner, figures_ in sampled or []:
        present = "no split" if form == "none" else f"the {form} form's split present and open"
        lines += [f"High gain with {present}, `{figures_['command']}` in its copy: "
                  f"bandwidth {figures_['least']:.3f} to {figures_['most']:.3f} GHz at {corner} (mean "
                  f"{figures_['mean']:.3f} GHz), {figures_['below_4']} samples below 4 GHz.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Evaluate the low-gain split on a copy of the project.")
    parser.add_argument("--corner", default=",".join(CORNERS))
    parser.add_argument("--form", default="none,ideal,switched")
    parser.add_argument("-j", "--jobs", type=int, default=1)
    parser.add_argument("--report", type=Path)
    parser.add_argument("--label", default="")
    parser.add_argument("--samples", type=int, default=0,
                        help="also run the ac bench over this many samples at ss_hot in high gain, switches present")
    args = parser.parse_args(argv)
    forms = [f for f in args.form.split(",") if f]
    corner_names = [c for c in args.corner.split(",") if c]
    unknown = [f for f in forms if f not in FORMS]
    if unknown:
        raise SystemExit(f"low gain: unknown form {', '.join(unknown)}; known: {', '.join(FORMS)}")
    if "ideal" in forms and "none" not in forms:
        forms.insert(0, "none")
    if not (ROOT / "build" / "gds" / "seitia_core.gds").is_file():
        print("low gain: no build/gds/seitia_core.gds, run make layout first", file=sys.stderr)
        return 1
    try:
        switches = switch_figures(corner_names, TREE / "switch")
        if SIZING_CORNER not in switches:
            raise EvaluationError(f"the gates are sized at {SIZING_CORNER}, which --corner leaves out")
        widths = switch_widths(switches[SIZING_CORNER])
        results = evaluate(forms, corner_names, args.jobs, widths)
        sampled = []
        if args.samples:
            # an ideal switch carries no capacitance, so only the gates and the circuit as it is are sampled
            for form in [f for f in ("switched", "none") if f in forms]:
                sampled.append((form, "ss_hot", sampled_bandwidth(form, "ss_hot", args.samples, args.jobs)))
    except EvaluationError as error:
        print(f"low gain: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 tools/low_gain.py", *[a for a in (argv if argv is not None else sys.argv[1:]) if not a.startswith("--label") and a != args.label]])
    text = report(results, forms, corner_names, args.label, sampled, command, switches, widths)
    print(text)
    if args.report:
        args.report.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
