"""seitia model testbench"""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from seitia import measure, model_fit, opread

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "seitia_model.va"
SAMPLES = 10
SIGNAL_SWEEP = "dec 40 100k 40g"
NOISE_SWEEP = "dec 40 1meg 10g"
SUPPLY_SWEEP = "dec 40 100k 10g"
MISMATCH_SECTIONS = re.compile(r"^(\.lib\s+\S+\s+(?:mos|res|cap|hbt)_\w+?)(_mismatch)?\s*$", re.IGNORECASE | re.MULTILINE)
SEED = re.compile(r"\bseed=\d+")
TIMEOUT_S = 600


class BenchError(RuntimeError):
    """A simulation that failed, or an output that cannot be read."""


# Front end decks

FRONT_END = """\
.include header.spice
.include {netlist}
.include top.spice
.include {load}

* photodiode
Iphoto 0 inp dc 0 ac {signal}
Cpd inp 0 150f

* front end and its loads
Xdut inp outp outn vdd 0 seitia
Xloadp outp vdd 0 seitia_next_stage
Xloadn outn vdd 0 seitia_next_stage

* supply with its ripple source in series
Vdd vsupply 0 {{vdd}}
Vripple vdd vsupply dc 0 ac {ripple}
"""

AC_CONTROL = """\
.control
set num_threads=1
op
{levels}ac {sweep}
let response = v(outp) - v(outn)
wrdata {name}.dat real(response) imag(response)
.endc
.end
"""

LEVELS = """\
let inp_v = v(inp)
let out_cm_v = (v(outp) + v(outn)) / 2
echo "inp_v $&inp_v"
echo "out_cm_v $&out_cm_v"
"""

NOISE_CONTROL = """\
.control
set num_threads=1
op
noise v(outp, outn) Iphoto {sweep}
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
.end
"""

# Model decks

MODEL = """\
seitia model {what}
.include model.lib
Iphoto 0 inp dc 0 ac {signal}
N1 inp outp outn vdd 0 seitia_fit
Vdd vsupply 0 {vdd}
Vripple vdd vsupply dc 0 ac {ripple}
.control
pre_osdi {osdi}
set num_threads=1
op
"""


def mismatch_header(header, seed):
    """The corner's header with the kit's mismatch sections and a fixed seed."""
    text, count = MISMATCH_SECTIONS.subn(lambda match: match.group(1) + "_mismatch", header)
    if count != 5:
        raise BenchError(f"the header holds {count} mos, res, cap and hbt sections, not the kit's five")
    text, count = SEED.subn(f"seed={seed}", text)
    if count != 1:
        raise BenchError("the header holds no single seed option")
    return text


def top_level(root=ROOT):
    """The top level without its includes, since the netlist of the run holds every listed cell."""
    lines = (root / "circuits" / "seitia.sp").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def ngspice(folder, deck):
    """Run one deck in folder and return its log."""
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{deck} ran past {TIMEOUT_S} s") from error
    text = result.stdout + result.stderr
    (folder / (Path(deck).stem + ".log")).write_text(text)
    try:
        opread.check_log(text, result.returncode, deck)
    except opread.SimulationError as error:
        raise BenchError(str(error)) from error
    return text


def read_complex(path):
    try:
        freq, (real, imag) = measure.read_wrdata(path, 2)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    return freq, real + 1j * imag


def read_level(text, name):
    match = re.search(rf"^{name}\s+(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise BenchError(f"the log holds no {name}")
    value = float(match.group(1))
    if not math.isfinite(value):
        raise BenchError(f"{name} is {value}")
    return value


# Front end runs

def run_front_end(folder, netlist):
    load = ROOT / "benches" / "load.sp"
    common = {"netlist": netlist, "load": load}

    print("model: front end AC with the 150 fF source", flush=True)
    (folder / "front_ac.sp").write_text("seitia model fit, front end AC\n"
                                        + FRONT_END.format(signal=1, ripple=0, **common)
                                        + AC_CONTROL.format(levels=LEVELS, sweep=SIGNAL_SWEEP, name="front_ac"))
    log = ngspice(folder, "front_ac.sp")
    levels = {"inp_v": read_level(log, "inp_v"), "out_cm_v": read_level(log, "out_cm_v")}
    freq, signal = read_complex(folder / "front_ac.dat")

    print("model: front end noise", flush=True)
    (folder / "front_noise.sp").write_text("seitia model fit, front end noise\n"
                                           + FRONT_END.format(signal=1, ripple=0, **common)
                                           + NOISE_CONTROL.format(sweep=NOISE_SWEEP))
    ngspice(folder, "front_noise.sp")
    try:
        noise_freq, (output_noise,) = measure.read_wrdata(folder / "noise.dat", 1)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error

    header = (folder / "header.spice").read_text()
    supplies = []
    for seed in range(1, SAMPLES + 1):
        print(f"model: front end supply AC, mismatch sample {seed} of {SAMPLES}", flush=True)
        sample = folder / f"sample_{seed}"
        sample.mkdir(exist_ok=True)
        (sample / "header.spice").write_text(mismatch_header(header, seed))
        (sample / "top.spice").write_text((folder / "top.spice").read_text())
        (sample / "front_supply.sp").write_text(f"seitia model fit, front end supply, sample {seed}\n"
                                                + FRONT_END.format(signal=0, ripple=1, **common)
                                                + AC_CONTROL.format(levels="", sweep=SUPPLY_SWEEP, name="front_supply"))
        ngspice(sample, "front_supply.sp")
        supplies.append(read_complex(sample / "front_supply.dat"))
    return levels, (freq, signal), (noise_freq, output_noise), supplies


def worst_sample(supplies, band=model_fit.SUPPLY_CHECK_HZ):
    """Index of the sample with the largest supply gain within band."""
    if not supplies:
        raise BenchError("no supply sample")
    largest = []
    for freq, gain in supplies:
        inside = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
        if not np.any(inside):
            raise BenchError("a supply sample does not cover the band")
        largest.append(float(np.max(abs(gain[inside]))))
    return int(np.argmax(largest))


def input_density(noise_freq, output_noise, freq, signal):
    """Input-referred noise density in A^2/Hz, output noise over the transimpedance at each point."""
    magnitude = np.interp(np.log(noise_freq), np.log(freq), abs(signal))
    return (np.asarray(output_noise) / magnitude) ** 2


# Model runs

def write_card(folder, params):
    values = " ".join(f"{name}={value:.9g}" for name, value in params.items())
    (folder / "model.lib").write_text(f".model seitia_fit seitia_model {values}\n")


def compile_model(folder):
    osdi = folder / "seitia_model.osdi"
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True, timeout=120)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed, see {folder / 'openvaf.log'}")
    return osdi


def run_model(folder, osdi, vdd):
    print("model: model AC, noise and supply", flush=True)
    common = {"osdi": osdi, "vdd": vdd}
    (folder / "model_ac.sp").write_text(MODEL.format(what="AC", signal=1, ripple=0, **common)
                                        + f"ac {SIGNAL_SWEEP}\nlet zt = v(outp) - v(outn)\n"
                                        "wrdata model_ac.dat real(zt) imag(zt)\n.endc\n.end\n")
    ngspice(folder, "model_ac.sp")
    (folder / "model_noise.sp").write_text(MODEL.format(what="noise", signal=1, ripple=0, **common)
                                           + f"noise v(outp, outn) Iphoto {NOISE_SWEEP}\nsetplot noise1\n"
                                           "wrdata model_noise.dat onoise_spectrum\n.endc\n.end\n")
    ngspice(folder, "model_noise.sp")
    (folder / "model_supply.sp").write_text(MODEL.format(what="supply", signal=0, ripple=1, **common)
                                            + f"ac {SUPPLY_SWEEP}\nlet gain = v(outp) - v(outn)\n"
                                            "wrdata model_supply.dat real(gain) imag(gain)\n.endc\n.end\n")
    ngspice(folder, "model_supply.sp")
    signal = read_complex(folder / "model_ac.dat")
    try:
        noise = measure.read_wrdata(folder / "model_noise.dat", 1)
    except measure.MeasureError as error:
        raise BenchError(str(error)) from error
    return signal, (noise[0], noise[1][0]), read_complex(folder / "model_supply.dat")


# Agreement

def in_rms_ua(noise_freq, output_noise, freq, signal):
    """Output noise from 1 MHz to 4 GHz over the midband transimpedance, as the noise testbench takes it."""
    midband = float(np.interp(math.log(measure.MIDBAND_HZ), np.log(freq), abs(signal)))
    rms = measure.integrate_noise(noise_freq, output_noise, *model_fit.NOISE_CHECK_HZ)
    return rms / midband * 1e6


def figures(front, model):
    """Every agreement figure, transistors against model."""
    (freq, signal), (noise_freq, output_noise), (supply_freq, supply) = front
    (model_freq, model_signal), (model_noise_freq, model_noise), (model_supply_freq, model_supply) = model
    bw = measure.bandwidth(freq, 20 * np.log10(abs(signal)))
    bw_model = measure.bandwidth(model_freq, 20 * np.log10(abs(model_signal)))
    zt = measure.value_at(freq, 20 * np.log10(abs(signal)), measure.MIDBAND_HZ)
    zt_model = measure.value_at(model_freq, 20 * np.log10(abs(model_signal)), measure.MIDBAND_HZ)
    noise = in_rms_ua(noise_freq, output_noise, freq, signal)
    noise_model = in_rms_ua(model_noise_freq, model_noise, model_freq, model_signal)
    supply_db = measure.largest_gain(supply_freq, 20 * np.log10(abs(supply)), *model_fit.SUPPLY_CHECK_HZ)
    supply_model_db = measure.largest_gain(model_supply_freq, 20 * np.log10(abs(model_supply)), *model_fit.SUPPLY_CHECK_HZ)
    band = (noise_freq >= model_fit.NOISE_CHECK_HZ[0] * 0.999) & (noise_freq <= model_fit.NOISE_CHECK_HZ[1] * 1.001)
    model_density = np.interp(np.log(noise_freq[band]), np.log(model_noise_freq), np.asarray(model_noise))
    density_error = float(np.max(abs(20 * np.log10(model_density / np.asarray(output_noise)[band]))))
    return {
        "bw_error_pct": abs(bw_model / bw - 1) * 100,
        "zt_error_db": abs(zt_model - zt),
        "noise_error_pct": abs(noise_model / noise - 1) * 100,
        "supply_error_db": abs(supply_model_db - supply_db),
        "noise_density_error_db": density_error,
        "bw_ghz": bw / 1e9,
        "bw_model_ghz": bw_model / 1e9,
        "zt_dbohm": zt,
        "zt_model_dbohm": zt_model,
        "in_rms_ua": noise,
        "in_rms_model_ua": noise_model,
        "supply_db": supply_db,
        "supply_model_db": supply_model_db,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        corner = os.environ["SIGNOFF_CORNER"]
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: the signoff environment is incomplete: {error}", file=sys.stderr)
        return 1

    try:
        print(f"model: fitting at {corner} in {folder}", flush=True)
        if header.parent != folder:
            (folder / "header.spice").write_text(header.read_text())
        (folder / "top.spice").write_text(top_level())
        levels, signal, noise, supplies = run_front_end(folder, netlist)

        print("model: fitting the signal path, noise and supply gain", flush=True)
        params = {"vin": levels["inp_v"], "rin": 50.0}
        params.update(model_fit.fit_signal(*signal))
        params["vcm"] = levels["out_cm_v"]
        density = input_density(*noise, *signal)
        params.update(model_fit.fit_noise(noise[0], density))
        worst = worst_sample(supplies)
        params.update(model_fit.fit_supply(*supplies[worst]))

        write_card(folder, params)
        osdi = compile_model(folder)
        model = run_model(folder, osdi, vdd)
        results = figures((signal, noise, supplies[worst]), model)
    except (BenchError, model_fit.FitError, measure.MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "vdd_v": vdd, "supply_sample": worst + 1, "parameters": params, "figures": results}
    (folder / "fit.json").write_text(json.dumps(record, indent=2) + "\n")
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    print(f"supply_sample = {worst + 1}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
