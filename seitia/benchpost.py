"""Figures of the seitia benches from the files their decks write.

Run after a deck, in the project's root, as `python3 -m seitia.benchpost BENCH`.
The run folder comes from SIGNOFF_DIR. Each figure is printed as `name = value`.
"""

import os
import sys
from pathlib import Path

from seitia import measure

PULSE_START = 2e-9
PULSE_WINDOW = 3e-9
STEP_SETTLED = 6e-9
# The input pulse's fall ends 1.1 ns after it starts (100 ps edges, 900 ps top)
PULSE_FALL_END = PULSE_START + 1.1e-9


def _midband(folder):
    _, values = measure.read_wrdata(folder / "zt.dat", 1, min_rows=1)
    return float(values[0][0])


def ac(folder):
    freq, (zt_db,) = measure.read_wrdata(folder / "ac.dat", 1)
    return {
        "zt_dbohm": measure.value_at(freq, zt_db, measure.MIDBAND_HZ),
        "bw_ghz": measure.bandwidth(freq, zt_db) / 1e9,
        "peaking_db": measure.peaking(freq, zt_db),
    }


def extension(folder):
    freq, (zt_db, shorted_db) = measure.read_wrdata(folder / "ac.dat", 2)
    drawn = measure.bandwidth(freq, zt_db)
    shorted = measure.bandwidth(freq, shorted_db)
    return {"bw_ghz": drawn / 1e9, "bw_shorted_ghz": shorted / 1e9, "bw_ratio": drawn / shorted}


def noise(folder):
    freq, (density,) = measure.read_wrdata(folder / "noise.dat", 1)
    output_rms = measure.integrate_noise(freq, density, 1e6, 4e9)
    transimpedance = _midband(folder)
    return {
        "out_rms_uv": output_rms * 1e6,
        "in_rms_ua": output_rms / transimpedance * 1e6,
    }


def supply(folder):
    freq, (gain_db,) = measure.read_wrdata(folder / "supply.dat", 1)
    return {"gain_db": measure.largest_gain(freq, gain_db, 1e6, 1e9)}


def power(folder, vdd):
    time, (current_ma,) = measure.read_wrdata(folder / "power.dat", 1)
    idle = time >= time[-1] / 2
    if idle.sum() < 2:
        raise measure.MeasureError("too few points in the idle window")
    mean_ma = float(measure.np.trapezoid(current_ma[idle], time[idle]) / (time[idle][-1] - time[idle][0]))
    return {"supply_ma": mean_ma, "power_mw": mean_ma * vdd}


def _pulse(folder, name, current):
    time, (out,) = measure.read_wrdata(folder / name, 1)
    height, t_peak = measure.pulse_peak(time, out, PULSE_START, PULSE_START + PULSE_WINDOW)
    return height, t_peak, measure.peak_error_db(height, _midband(folder), current)


def pulse(folder):
    _, t10, error10 = _pulse(folder, "pulse10.dat", 10e-6)
    _, t50, error50 = _pulse(folder, "pulse50.dat", 50e-6)
    time50, (out50,) = measure.read_wrdata(folder / "pulse50.dat", 1)
    time, (step,) = measure.read_wrdata(folder / "step10.dat", 1)
    return {
        "peak_error_10ua_db": error10,
        "peak_error_50ua_db": error50,
        "peak_error_db": max(error10, error50),
        "peak_time_10ua_ps": (t10 - PULSE_START) * 1e12,
        "peak_time_50ua_ps": (t50 - PULSE_START) * 1e12,
        "peak_skew_ps": abs(t50 - t10) * 1e12,
        "overshoot_pct": measure.overshoot_pct(time, step, PULSE_START, STEP_SETTLED),
        # The 50 uA pulse's output 300 ps and 600 ps after the input's fall, in percent of its peak
        "tail_300ps_pct": measure.tail_pct(time50, out50, PULSE_START, PULSE_FALL_END, 300e-12),
        "tail_600ps_pct": measure.tail_pct(time50, out50, PULSE_START, PULSE_FALL_END, 600e-12),
    }


def linearity(folder):
    _, _, error = _pulse(folder, "pulse100.dat", 100e-6)
    return {"peak_error_db": error}


BENCHES = {"ac": ac, "extension": extension, "noise": noise, "supply": supply,
           "pulse": pulse, "linearity": linearity}


def main(argv):
    if len(argv) != 2 or argv[1] not in (*BENCHES, "power"):
        print(f"usage: python3 -m seitia.benchpost {{{','.join((*BENCHES, 'power'))}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    folder = Path(folder)
    try:
        if argv[1] == "power":
            figures = power(folder, float(os.environ["SIGNOFF_VDD"]))
        else:
            figures = BENCHES[argv[1]](folder)
    except (measure.MeasureError, KeyError, ValueError) as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
