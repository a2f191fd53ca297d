"""Datasheet plots from signoff run folders.

    python3 -m seitia.plots pulse RUN_FOLDER OUT.png [LABEL]
    python3 -m seitia.plots ac RUN_FOLDER OUT.png [LABEL]
    python3 -m seitia.plots ac-corners SPEC_DIR OUT.png LABEL
    python3 -m seitia.plots noise-corners SPEC_DIR OUT.png LABEL
    python3 -m seitia.plots supply-samples SPEC_DIR OUT.png LABEL
    python3 -m seitia.plots model-fit SPEC_DIR OUT.png LABEL

LABEL, put in the title, says what was simulated and by which run. SPEC_DIR is the spec folder of
a signoff run (build/signoff/seitia/spec), which holds one folder per bench and corner.
"""

import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib import ticker  # noqa: E402

from seitia import benchpost, corners, measure  # noqa: E402

SAMPLE = "_sample_"
NOISE_LOW_HZ = 1e6
NOISE_HIGH_HZ = 4e9


def pulse(folder, out, title):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    _, values = measure.read_wrdata(folder / "zt.dat", 1, min_rows=1)
    transimpedance = values[0][0]
    for name, current in (("pulse10.dat", 10e-6), ("pulse50.dat", 50e-6)):
        time, (out_v,) = measure.read_wrdata(folder / name, 1)
        baseline = out_v[time < 2e-9].mean()
        axis.plot(time * 1e9, (out_v - baseline) / (transimpedance * current),
                  label=f"{current * 1e6:.0f} uA")
    axis.axhline(1.0, color="grey", linewidth=0.6)
    axis.set_xlabel("time (ns)")
    axis.set_ylabel("outp - outn over Zt x I")
    axis.set_title(title)
    axis.legend()
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out)


def ac(folder, out, title):
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    freq, (zt_db,) = measure.read_wrdata(folder / "ac.dat", 1)
    axis.semilogx(freq, zt_db)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBOhm)")
    axis.set_title(title)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)


# Run folders of a bench

def expected_folders(bench, config=corners.CONFIG, root=corners.ROOT):
    """Folder names that signoff gives `bench`, in the configuration's corner order.

    A bench runs at the corners of the spec rows that take a figure from it, and at every
    mismatch sample of a row that asks for samples.
    """
    order = list(corners.read_corners(config, root))
    rows = [row for row in corners.read_config(config, root).get("spec", [])
            if str(row.get("figure", "")).split(".")[0] == bench]
    if not rows:
        raise corners.ConfigError(f"no spec row of {config} takes a figure from bench {bench}")
    names = set()
    for row in rows:
        for corner in row.get("corners", order):
            if corner not in order:
                raise corners.ConfigError(f"spec row {row.get('name')} names corner {corner}, which is not configured")
            samples = row.get("samples")
            names.update([f"{corner}{SAMPLE}{n}" for n in range(1, samples + 1)] if samples else [corner])
    return sorted(names, key=lambda name: _folder_order(name, order))


def _folder_order(name, order):
    corner, _, sample = name.partition(SAMPLE)
    return order.index(corner), int(sample or 0)


def bench_folders(spec_dir, bench, expected):
    """(name, path) of every run folder of `bench` in the order of `expected`, all of them present."""
    bench_dir = Path(spec_dir) / bench
    if not bench_dir.is_dir():
        raise measure.MeasureError(f"no folder {bench_dir}")
    found = {path.name: path for path in bench_dir.iterdir() if path.is_dir()}
    if not found:
        raise measure.MeasureError(f"{bench_dir} holds no run folders")
    missing = [name for name in expected if name not in found]
    if missing:
        raise measure.MeasureError(f"{bench_dir} has no run of {', '.join(missing)}")
    # Refuse a folder that the configuration does not run, because it is left from an older run
    # and would be drawn as part of this one.
    unknown = sorted(set(found) - set(expected))
    if unknown:
        raise measure.MeasureError(f"{bench_dir} holds {', '.join(unknown)}, which the configuration does not run")
    return [(name, found[name]) for name in expected]


def spec_limit(figure, config=corners.CONFIG, root=corners.ROOT):
    """The min or max of the spec row that judges `figure`, as (bound, value)."""
    for row in corners.read_config(config, root).get("spec", []):
        if row.get("figure") == figure:
            for bound in ("min", "max"):
                if bound in row:
                    return bound, float(row[bound])
    raise corners.ConfigError(f"no spec row of {config} sets a limit on {figure}")


# Figures of one run folder

def transimpedance_curve(folder):
    freq, (zt_db,) = measure.read_wrdata(folder / "ac.dat", 1)
    return freq, zt_db, measure.bandwidth(freq, zt_db)


def input_noise(folder):
    """Frequency, input-referred density in pA/sqrt(Hz) and the integrated input noise in uA."""
    freq, (density,) = measure.read_wrdata(folder / "noise.dat", 1)
    _, values = measure.read_wrdata(folder / "zt.dat", 1, min_rows=1)
    transimpedance = float(values[0][0])
    if transimpedance <= 0:
        raise measure.MeasureError(f"{folder / 'zt.dat'}: midband transimpedance {transimpedance:g} is not positive")
    integrated_ua = benchpost.noise(folder)["in_rms_ua"]
    return freq, density / transimpedance * 1e12, integrated_ua


def supply_curve(folder):
    freq, (gain_db,) = measure.read_wrdata(folder / "supply.dat", 1)
    return freq, gain_db, benchpost.supply(folder)["gain_db"]


def worst_sample(gains):
    """Name of the sample with the largest supply gain, from a mapping of name to gain in dB."""
    if not gains:
        raise measure.MeasureError("no supply samples to compare")
    return max(gains, key=gains.get)


def corner_of(name):
    return name.partition(SAMPLE)[0]


# Plots over corners and samples

def _finish(figure, axis, out, title, ylabel):
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=10)
    axis.grid(alpha=0.3, which="both")
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def ac_corners(spec_dir, out, label, config=corners.CONFIG):
    runs = bench_folders(spec_dir, "ac", expected_folders("ac", config))
    _, zt_limit = spec_limit("ac.zt_dbohm", config)
    _, bw_limit = spec_limit("ac.bw_ghz", config)

    # Draw one line per corner, and each mismatch sample in grey behind them
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for name, folder in runs:
        freq, zt_db, bandwidth = transimpedance_curve(folder)
        print(f"ac {name}: bandwidth {bandwidth / 1e9:.2f} GHz")
        if SAMPLE in name:
            axis.semilogx(freq, zt_db, color="0.75", linewidth=0.5, zorder=1)
        else:
            axis.semilogx(freq, zt_db, linewidth=1.0, zorder=2, label=f"{name}, {bandwidth / 1e9:.2f} GHz")
    runs = [(name, folder) for name, folder in runs if SAMPLE not in name]

    # Mark the limits
    axis.axhline(zt_limit, color="black", linestyle="--", linewidth=0.8, label=f"{zt_limit:g} dBOhm")
    axis.axvline(bw_limit * 1e9, color="grey", linestyle=":", linewidth=0.8, label=f"{bw_limit:g} GHz")
    axis.set_xlim(1e6, 30e9)
    axis.set_ylim(zt_limit - 25, None)
    axis.legend(fontsize=7, loc="lower left", ncol=2, title="-3 dB bandwidth", title_fontsize=7)
    _finish(figure, axis, out, f"Differential transimpedance, 150 fF source, {len(runs)} corners, samples in grey\n{label}",
            "transimpedance (dBOhm)")


def noise_corners(spec_dir, out, label, config=corners.CONFIG):
    runs = bench_folders(spec_dir, "noise", expected_folders("noise", config))
    _, noise_limit = spec_limit("noise.in_rms_ua", config)

    # Draw one line per corner, and each mismatch sample in grey behind them
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for name, folder in runs:
        freq, density_pa, integrated_ua = input_noise(folder)
        print(f"noise {name}: {integrated_ua:.3f} uA from 1 MHz to 4 GHz")
        if SAMPLE in name:
            axis.loglog(freq, density_pa, color="0.75", linewidth=0.5, zorder=1)
        else:
            axis.loglog(freq, density_pa, linewidth=1.0, zorder=2, label=f"{name}, {integrated_ua:.2f} uA")
    runs = [(name, folder) for name, folder in runs if SAMPLE not in name]

    # Mark the top of the integration band
    axis.axvline(NOISE_HIGH_HZ, color="grey", linestyle=":", linewidth=0.8)
    axis.set_xlim(NOISE_LOW_HZ, None)
    axis.yaxis.set_major_formatter(ticker.ScalarFormatter())
    axis.yaxis.set_minor_formatter(ticker.NullFormatter())
    axis.set_yticks([10, 20, 50, 100, 200])
    axis.legend(fontsize=7, loc="upper right", title=f"integrated 1 MHz to 4 GHz, limit {noise_limit:g} uA",
                title_fontsize=7)
    _finish(figure, axis, out, f"Input-referred noise density, {len(runs)} corners, samples in grey\n{label}",
            "input noise (pA/sqrt(Hz))")


def supply_samples(spec_dir, out, label, config=corners.CONFIG):
    runs = bench_folders(spec_dir, "supply", expected_folders("supply", config))
    _, gain_limit = spec_limit("supply.gain_db", config)

    # Read every sample
    curves = {}
    for name, folder in runs:
        curves[name] = supply_curve(folder)
        print(f"supply {name}: largest gain {curves[name][2]:.2f} dB")
    worst = worst_sample({name: curve[2] for name, curve in curves.items()})
    print(f"supply worst: {worst}, {curves[worst][2]:.2f} dB")

    # Draw the samples, one colour per corner
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    colours = {}
    for name, (freq, gain_db, _) in curves.items():
        corner = corner_of(name)
        first = corner not in colours
        colours.setdefault(corner, f"C{len(colours)}")
        axis.semilogx(freq, gain_db, color=colours[corner], linewidth=0.7, alpha=0.6,
                      label=corner if first else None)

    # Draw the worst sample on top
    freq, gain_db, largest = curves[worst]
    axis.semilogx(freq, gain_db, color="black", linewidth=1.4,
                  label=f"worst {worst.replace(SAMPLE, ' sample ')}, {largest:.1f} dB")
    axis.axhline(gain_limit, color="black", linestyle="--", linewidth=0.8, label=f"{gain_limit:g} dB")
    axis.legend(fontsize=7, loc="lower right", ncol=2)
    samples = len(curves) // len(colours)
    _finish(figure, axis, out, f"Supply to differential output, {samples} mismatch samples per corner\n{label}",
            "vdd to outp - outn (dB)")


def complex_curve(path):
    freq, (real, imag) = measure.read_wrdata(path, 2)
    return freq, 20 * np.log10(np.abs(real + 1j * imag))


def model_fit(spec_dir, out, label, config=corners.CONFIG):
    runs = bench_folders(spec_dir, "model", expected_folders("model", config))

    # Draw the transistors and the model at every corner
    figure, axis = plt.subplots(figsize=(6, 3.6), dpi=110)
    for index, (name, folder) in enumerate(runs):
        freq, front_db = complex_curve(folder / "front_ac.dat")
        model_freq, model_db = complex_curve(folder / "model_ac.dat")
        print(f"model {name}: midband {measure.value_at(freq, front_db, measure.MIDBAND_HZ):.2f} dBOhm, "
              f"model {measure.value_at(model_freq, model_db, measure.MIDBAND_HZ):.2f} dBOhm")
        axis.semilogx(freq, front_db, color=f"C{index}", linewidth=1.2, label=name)
        axis.semilogx(model_freq, model_db, color=f"C{index}", linewidth=0.8, linestyle="--")
    axis.set_xlim(1e5, 4e10)
    axis.set_ylim(20, 65)
    axis.legend(fontsize=7, loc="lower left", ncol=2, title="solid transistors, dashed model", title_fontsize=7)
    _finish(figure, axis, out, f"Differential transimpedance, transistors and fitted model\n{label}",
            "transimpedance (dBOhm)")


SINGLE = {"pulse": pulse, "ac": ac}
OVER_CORNERS = {"ac-corners": ac_corners, "noise-corners": noise_corners, "supply-samples": supply_samples,
                "model-fit": model_fit}


def main(argv):
    command = argv[1] if len(argv) > 1 else None
    if not ((command in SINGLE and len(argv) in (4, 5)) or (command in OVER_CORNERS and len(argv) == 5)):
        print(__doc__, file=sys.stderr)
        return 2
    folder, out = Path(argv[2]), Path(argv[3])
    print(f"plotting {command} from {folder} to {out}")
    try:
        if command in SINGLE:
            label = argv[4] if len(argv) == 5 else "schematic"
            SINGLE[command](folder, out, f"{command}, {folder.name}, {label}")
        else:
            OVER_CORNERS[command](folder, out, argv[4])
    except (measure.MeasureError, corners.ConfigError) as error:
        print(f"{command}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
