"""Long records on the behavioural model"""

import argparse
import json
import math
import shlex
import sys
import textwrap
import time as clock
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from seitia import corners, measure, opread

ROOT = corners.ROOT
BUILD = ROOT / "build" / "records"
MODEL = "seitia_model"
CARD = "seitia_fit"
FILES = ("seitia_model.osdi", "model.lib", "fit.json")

# Returns of the pulse train
SEED = 7321
RETURNS = 2000
AMPLITUDE_A = (5e-6, 100e-6)
SPACING_S = (5e-9, 200e-9)
EDGE_S = 100e-12
TOP_S = 900e-12
LEAD_S = 20e-9
PEAK_WINDOW_S = 3e-9
TAIL_S = 5e-9
LISTED_MISSES = 50

# Transient accuracy of both records
RELTOL = "1e-6"
TRAIN_MAX_STEP_S = 1e-9

# Supply aggressor
AGGRESSOR_HZ = 312.5e6
AGGRESSOR_SWING_V = 30e-3
AGGRESSOR_EDGE_S = 50e-12
SETTLE_PERIODS = 96
WINDOW_PERIODS = 128
RETURN_PERIOD = 225
AGGRESSOR_RETURN_A = 10e-6
AGGRESSOR_STOP_S = 730e-9
AGGRESSOR_MAX_STEP_S = 5e-12
SAMPLE_S = 10e-12
# Bins 0 to 2 carry the dc under the Hann window, so the spur search starts above them
DC_BINS = 3
SETTLED_PCT = 1.0
# A model with no supply gain leaves only rounding in the spectrum, so a component below 1 nV counts as none
FLOOR_V = 1e-9
SPECTRUM_SHOWN_HZ = 10e9


class RecordError(RuntimeError):
    """A record that cannot be run, read or measured."""


# Stimulus of the pulse train

@dataclass
class Train:
    starts: np.ndarray
    amplitudes: np.ndarray
    spacings: np.ndarray

    @property
    def stop(self):
        return float(self.starts[-1] + PEAK_WINDOW_S + TAIL_S)


def draw_train(count=RETURNS, seed=SEED):
    """Start times and amplitudes of `count` returns, with spacings[i] the time since the return before."""
    if count < 1:
        raise RecordError("a pulse train needs at least one return")
    generator = np.random.default_rng(seed)
    amplitudes = generator.uniform(*AMPLITUDE_A, count)
    spacings = np.concatenate([[np.nan], generator.uniform(*SPACING_S, count - 1)])
    starts = LEAD_S + np.concatenate([[0.0], np.cumsum(spacings[1:])])
    return Train(starts, amplitudes, spacings)


def pulse_centre(start):
    """Midpoint between the input's mid-rise and mid-fall."""
    return start + EDGE_S + TOP_S / 2


def pulse_points(starts, amplitudes):
    """PWL corners of a train of trapezoids, 100 ps edges and 1 ns from mid-rise to mid-fall."""
    starts = np.asarray(starts, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if starts.shape != amplitudes.shape or starts.ndim != 1:
        raise RecordError("starts and amplitudes must be one list each, of equal length")
    if starts[0] <= 0 or np.any(np.diff(starts) <= 2 * EDGE_S + TOP_S):
        raise RecordError("returns must start after zero and each after the one before has ended")
    points = [(0.0, 0.0)]
    for start, amplitude in zip(starts, amplitudes):
        points += [(start, 0.0), (start + EDGE_S, amplitude), (start + EDGE_S + TOP_S, amplitude),
                   (start + 2 * EDGE_S + TOP_S, 0.0)]
    return points


def aggressor_points(stop, frequency=AGGRESSOR_HZ, swing=AGGRESSOR_SWING_V, edge=AGGRESSOR_EDGE_S):
    """PWL corners of a square wave about zero, mid-rise at every whole period, up to `stop`."""
    period = 1 / frequency
    if not 0 < edge < period / 2:
        raise RecordError("the aggressor's edges must be shorter than half its period")
    high, low = swing / 2, -swing / 2
    points = [(0.0, 0.0), (edge / 2, high)]
    cycle = 0
    while points[-1][0] < stop:
        begin = cycle * period
        points += [(begin + period / 2 - edge / 2, high), (begin + period / 2 + edge / 2, low),
                   (begin + period - edge / 2, low), (begin + period + edge / 2, high)]
        cycle += 1
    return points


def pwl_lines(points):
    """Continuation lines of a PWL, with the digits that a 200 us record needs at 1 fs."""
    return "\n".join(f"+ {time:.15e} {value:.9e}" for time, value in points)


# Measure the returns

@dataclass
class Peak:
    height: float
    time: float
    step: float


def checked_record(time, signal, least):
    """A record's time and signal as arrays, after checking that they can be measured."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < least:
        raise RecordError("a record needs one time and one signal list of equal length")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise RecordError("the record holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise RecordError("the record's time does not rise monotonically")
    return time, signal


def return_peak(time, signal, start, stop, band=measure.PEAK_BAND):
    """Height above the output at `start`, time and local time step of one return's peak in [start, stop].

    The peak time is found as in the pulse bench, as the centre of the span around the largest
    sample in which the output stays within `band` of the peak height, or on a sharp peak as the
    vertex of a parabola through the largest sample and its neighbours.
    """
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 3:
        raise RecordError(f"too few points in the window of the return at {start * 1e9:.3f} ns")
    if time[0] > start:
        raise RecordError(f"the record begins after the return at {start * 1e9:.3f} ns")
    baseline = float(np.interp(start, time, signal))
    try:
        height, peak_time, step = measure.peak_above(time, signal, window, baseline, band)
    except measure.MeasureError as error:
        raise RecordError(f"the return at {start * 1e9:.3f} ns: {error}") from error
    return Peak(height, peak_time, step)


def return_peaks(time, signal, starts, window=PEAK_WINDOW_S):
    """Peak of every return, each taken between its start and `window` later."""
    time, signal = checked_record(time, signal, 3)
    starts = np.asarray(starts, dtype=float)
    if np.any(np.diff(starts) <= window):
        raise RecordError("a return starts inside the window of the one before")
    if time[-1] < starts[-1] + window:
        raise RecordError(f"the record ends at {time[-1] * 1e6:.4f} us, before the last return's window")
    peaks = []
    for start in starts:
        # slice a little either side so that the interpolated baseline and the window edges are inside
        low = max(int(np.searchsorted(time, start)) - 1, 0)
        high = int(np.searchsorted(time, start + window, side="right")) + 1
        peaks.append(return_peak(time[low:high], signal[low:high], start, start + window))
    return peaks


def error_db(height, transimpedance, current):
    """Signed ratio of a peak to transimpedance times input, in dB."""
    height = np.asarray(height, dtype=float)
    current = np.asarray(current, dtype=float)
    if not transimpedance > 0 or np.any(~(current > 0)) or np.any(~(height > 0)):
        raise RecordError("peak, transimpedance and current must be positive")
    return 20 * np.log10(height / (transimpedance * current))


def ratio_db(value, reference):
    """20 log10 of one positive amplitude over another."""
    if not (value > 0 and reference > 0):
        raise RecordError(f"cannot take a dB ratio of {value!r} over {reference!r}")
    return float(20 * math.log10(value / reference))


def worst_index(values):
    """Index of the value of largest magnitude."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to pick a worst from")
    return int(np.argmax(np.abs(values)))


def spread(values):
    """Largest minus smallest, with the indices of the smallest and the largest."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise RecordError("no finite values to take a spread of")
    low, high = int(np.argmin(values)), int(np.argmax(values))
    return float(values[high] - values[low]), low, high


# Spectrum of the ripple

def resample(time, signal, start, step, count):
    """`count` points of a record from `start` at `step`, linearly interpolated."""
    time, signal = checked_record(time, signal, 2)
    grid = start + step * np.arange(count)
    if grid[0] < time[0] or grid[-1] > time[-1] * (1 + 1e-12):
        raise RecordError(f"the record from {time[0] * 1e9:.3f} to {time[-1] * 1e9:.3f} ns does not cover "
                          f"{grid[0] * 1e9:.3f} to {grid[-1] * 1e9:.3f} ns")
    return np.interp(grid, time, signal)


def spectrum(samples, step):
    """Frequencies and single-sided amplitudes of a Hann-windowed record.

    A tone that falls on a bin is given its exact amplitude (peak, not rms).
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 or not np.all(np.isfinite(samples)):
        raise RecordError("a spectrum needs at least 8 finite samples")
    window = np.hanning(samples.size + 1)[:-1]
    amplitude = 2 * np.abs(np.fft.rfft(samples * window)) / np.sum(window)
    amplitude[0] /= 2
    return np.fft.rfftfreq(samples.size, step), amplitude


def largest_spur(freq, amplitude, skip=DC_BINS):
    """Frequency and amplitude of the largest bin above the first `skip` bins."""
    freq = np.asarray(freq, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if freq.shape != amplitude.shape or freq.size <= skip:
        raise RecordError("the spectrum has no bins above dc")
    if not np.all(np.isfinite(amplitude)):
        raise RecordError("the spectrum holds a value that is not finite")
    k = skip + int(np.argmax(amplitude[skip:]))
    return float(freq[k]), float(amplitude[k])


def amplitude_at(freq, amplitude, frequency):
    """Amplitude of the bin that holds `frequency` exactly."""
    freq = np.asarray(freq, dtype=float)
    k = int(np.argmin(np.abs(freq - frequency)))
    if not math.isclose(freq[k], frequency, rel_tol=1e-9):
        raise RecordError(f"{frequency / 1e6:g} MHz falls between the spectrum's bins")
    return float(amplitude[k])


def return_over_ripple(time, signal, start, period, window=PEAK_WINDOW_S):
    """Peak of a return above the mean of the whole period before it, and its time.

    The time and signal must be sampled uniformly. A peak no higher than the ripple's own crest
    in that period is refused, because it would be the ripple's.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    before = (time >= start - period) & (time < start)
    inside = (time >= start) & (time <= start + window)
    if np.count_nonzero(before) < 2 or np.count_nonzero(inside) < 3:
        raise RecordError(f"the record does not hold a period before and the window after {start * 1e9:.3f} ns")
    baseline = float(np.mean(signal[before]))
    k = np.nonzero(inside)[0][np.argmax(signal[inside])]
    height = float(signal[k] - baseline)
    if not height > float(np.max(signal[before])) - baseline:
        raise RecordError(f"the return at {start * 1e9:.3f} ns does not rise above the ripple's crest")
    return height, float(time[k])


# Check the corner folders

@dataclass
class ModelFolder:
    corner: corners.Corner
    folder: Path
    osdi: Path
    library: Path
    fit: dict


def model_card(path):
    """The parameters of the one .model line of a model library."""
    try:
        text = path.read_text()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    lines = opread.logical_lines(text)
    cards = [line for line in lines if line.startswith(".model")]
    if len(lines) != 1 or len(cards) != 1:
        raise RecordError(f"{path} must hold exactly one .model line, found {len(lines)} lines")
    words = cards[0].replace("(", " ").replace(")", " ").split()
    if words[1:3] != [CARD, MODEL]:
        raise RecordError(f"{path} defines {' '.join(words[1:3])}, not {CARD} {MODEL}")
    params = {}
    for word in " ".join(words[3:]).replace(" = ", "=").split():
        name, _, value = word.partition("=")
        try:
            number = opread.spice_number(value)
        except ValueError as error:
            raise RecordError(f"{path}: parameter {word!r} is not name=number") from error
        if not name or not math.isfinite(number):
            raise RecordError(f"{path}: parameter {word!r} is not name=number")
        params[name] = number
    if not params:
        raise RecordError(f"{path} sets no parameters")
    return params


def model_folder(runs, corner):
    """The checked model files of one corner."""
    folder = Path(runs) / corner.name
    if not folder.is_dir():
        raise RecordError(f"no model folder for corner {corner.name} in {runs}")
    missing = [name for name in FILES if not (folder / name).is_file()]
    if missing:
        raise RecordError(f"{folder} has no {', '.join(missing)}")
    model_card(folder / "model.lib")
    try:
        fit = json.loads((folder / "fit.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise RecordError(f"cannot read {folder / 'fit.json'}: {error}") from error
    if not isinstance(fit, dict) or fit.get("corner") != corner.name:
        raise RecordError(f"{folder / 'fit.json'} is not the fit of corner {corner.name}")
    vdd = fit.get("vdd_v")
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not math.isclose(vdd, corner.vdd, abs_tol=1e-6):
        raise RecordError(f"{folder / 'fit.json'} was fitted at vdd {vdd!r}, not the corner's {corner.vdd:g} V")
    return ModelFolder(corner, folder.resolve(), (folder / FILES[0]).resolve(), (folder / FILES[1]).resolve(), fit)


def model_folders(runs, config=corners.CONFIG):
    """Every corner's model folder, in the configuration's order."""
    try:
        found = corners.read_corners(config)
    except corners.ConfigError as error:
        raise RecordError(str(error)) from error
    return [model_folder(runs, corner) for corner in found.values()]


# Run ngspice

def run_deck(deck, folder, name):
    """Run one deck in batch mode in `folder` and return its wall time in seconds."""
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("*.dat"):
        stale.unlink()
    began = clock.monotonic()
    try:
        log = opread.run_deck(deck, folder, name)
    except opread.SimulationError as error:
        raise RecordError(str(error)) from error
    seconds = clock.monotonic() - began
    # ngspice goes on without a model that it could not load, so its absence is checked as well
    if "no such vector" in log.lower() or "unable to find definition of model" in log.lower():
        raise RecordError(f"{folder / name}.sp did not simulate the model; see {folder / name}.log")
    return seconds


def deck_head(title, model):
    return f"{title}\n.include {model.library}\n"


def control_head(model):
    return f".control\npre_osdi {model.osdi}\nset num_threads=1\nset numdgt=15\n"


def train_deck(model, train):
    """AC run for the midband transimpedance, then the whole train in one transient."""
    points = pulse_points(train.starts, train.amplitudes)
    return (deck_head(f"seitia model, train of {train.starts.size} returns at {model.corner.name}", model)
            + f"Iph 0 inp dc 0 ac 1 pwl(\n{pwl_lines(points)}\n+ )\n"
            + f"Vdd vdd 0 dc {model.corner.vdd:g}\n"
            + f"N1 inp outp outn vdd 0 {CARD}\n"
            + f".option reltol={RELTOL}\n.save v(outp) v(outn)\n"
            + control_head(model)
            + f"ac lin 1 {measure.MIDBAND_HZ:g} {measure.MIDBAND_HZ:g}\n"
            + "let zt_ohm = mag(v(outp) - v(outn))\nwrdata zt.dat zt_ohm\n"
            + f"tran 1p {train.stop:.15e} 0 {TRAIN_MAX_STEP_S:g}\n"
            + "let diff = v(outp) - v(outn)\nwrdata train.dat diff\n.endc\n.end\n")


def aggressor_deck(model):
    """Square wave in series with the corner's supply and one return after the spectrum's window."""
    start = RETURN_PERIOD / AGGRESSOR_HZ
    return (deck_head(f"seitia model, supply aggressor at {model.corner.name}", model)
            + f"Vdc vdc 0 dc {model.corner.vdd:g}\n"
            + f"Vagg vdd vdc pwl(\n{pwl_lines(aggressor_points(AGGRESSOR_STOP_S))}\n+ )\n"
            + f"Iph 0 inp pwl(\n{pwl_lines(pulse_points([start], [AGGRESSOR_RETURN_A]))}\n+ )\n"
            + f"N1 inp outp outn vdd 0 {CARD}\n"
            + f".option reltol={RELTOL}\n.save v(outp) v(outn)\n"
            + control_head(model)
            + f"tran 1p {AGGRESSOR_STOP_S:g} 0 {AGGRESSOR_MAX_STEP_S:g}\n"
            + "let diff = v(outp) - v(outn)\nwrdata aggressor.dat diff\n.endc\n.end\n")


def read_record(path, stop):
    """Time and differential output of a wrdata file that must reach `stop`."""
    try:
        time, (signal,) = measure.read_wrdata(path, 1)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from error
    if time[-1] < stop * (1 - 1e-9):
        raise RecordError(f"{path} ends at {time[-1] * 1e9:.3f} ns, before {stop * 1e9:.3f} ns")
    return time, signal


def read_transimpedance(path):
    try:
        freq, (values,) = measure.read_wrdata(path, 1, min_rows=1)
    except measure.MeasureError as error:
        raise RecordError(str(error)) from error
    if freq.size != 1 or not math.isclose(freq[0], measure.MIDBAND_HZ, rel_tol=1e-6) or not values[0] > 0:
        raise RecordError(f"{path} does not hold one positive transimpedance at {measure.MIDBAND_HZ / 1e6:g} MHz")
    return float(values[0])


# Records of every corner

@dataclass
class TrainResult:
    model: ModelFolder
    transimpedance: float
    peaks: list
    errors_db: np.ndarray
    delays: np.ndarray
    points: int
    seconds: float
    folder: Path


@dataclass
class AggressorResult:
    model: ModelFolder
    freq: np.ndarray
    amplitude: np.ndarray
    spur_hz: float
    spur_v: float
    fundamental_v: float
    supply_gain_db: float
    halves_pct: float
    return_v: float
    return_time: float
    window: tuple
    points: int
    seconds: float


def run_train(model, train, build):
    folder = Path(build) / model.corner.name / "pulse-train"
    print(f"{model.corner.name}: train of {train.starts.size} returns in {folder}", flush=True)
    seconds = run_deck(train_deck(model, train), folder, "train")
    transimpedance = read_transimpedance(folder / "zt.dat")
    time, signal = read_record(folder / "train.dat", train.stop)

    # measure every return
    peaks = return_peaks(time, signal, train.starts)
    heights = np.array([peak.height for peak in peaks])
    delays = np.array([peak.time for peak in peaks]) - pulse_centre(train.starts)
    errors = error_db(heights, transimpedance, train.amplitudes)

    # keep every return beside the run
    table = np.column_stack([train.starts, train.amplitudes, train.spacings, heights, errors, delays])
    np.savetxt(folder / "returns.csv", table, delimiter=",", fmt="%.9e",
               header="start_s,amplitude_a,spacing_s,peak_v,error_db,delay_s", comments="")
    print(f"{model.corner.name}: {time.size} points in {seconds:.1f} s, errors {errors.min():+.3f} to "
          f"{errors.max():+.3f} dB, delays {delays.min() * 1e12:.2f} to {delays.max() * 1e12:.2f} ps", flush=True)
    return TrainResult(model, transimpedance, peaks, errors, delays, time.size, seconds, folder)


def run_aggressor(model, build):
    folder = Path(build) / model.corner.name / "aggressor"
    print(f"{model.corner.name}: supply aggressor in {folder}", flush=True)
    seconds = run_deck(aggressor_deck(model), folder, "aggressor")
    time, signal = read_record(folder / "aggressor.dat", AGGRESSOR_STOP_S)

    # find the largest spur in the window before the return
    period = 1 / AGGRESSOR_HZ
    per_period = round(period / SAMPLE_S)
    begin = SETTLE_PERIODS * period
    samples = resample(time, signal, begin, SAMPLE_S, WINDOW_PERIODS * per_period)
    freq, amplitude = spectrum(samples, SAMPLE_S)
    spur_hz, spur_v = largest_spur(freq, amplitude)
    fundamental = amplitude_at(freq, amplitude, AGGRESSOR_HZ)

    # take the supply gain from the same window of the aggressor itself
    wave = np.array(aggressor_points(AGGRESSOR_STOP_S))
    wave_freq, wave_amplitude = spectrum(resample(wave[:, 0], wave[:, 1], begin, SAMPLE_S, samples.size), SAMPLE_S)
    gain = None
    if fundamental >= FLOOR_V:
        gain = ratio_db(fundamental, amplitude_at(wave_freq, wave_amplitude, AGGRESSOR_HZ))

    # compare the two halves of the window
    half = samples.size // 2
    tones = [amplitude_at(*spectrum(part, SAMPLE_S), AGGRESSOR_HZ) for part in (samples[:half], samples[half:])]
    halves = 100 * abs(tones[1] - tones[0]) / max(*tones, FLOOR_V)

    # measure the return on the ripple
    start = RETURN_PERIOD * period
    near_time = start + SAMPLE_S * np.arange(-3 * per_period, 2 * per_period)
    near = resample(time, signal, near_time[0], SAMPLE_S, near_time.size)
    height, peak_time = return_over_ripple(near_time, near, start, period)
    print(f"{model.corner.name}: {time.size} points in {seconds:.1f} s, spur {spur_v * 1e6:.2f} uV at "
          f"{spur_hz / 1e6:.2f} MHz, return {height * 1e3:.3f} mV", flush=True)
    return AggressorResult(model, freq, amplitude, spur_hz, spur_v, fundamental, gain, halves, height,
                           peak_time - start, (near_time, near - np.mean(near[:3 * per_period])),
                           time.size, seconds)


# Limits that the records are read against

def spec_limit(name, config=corners.CONFIG):
    """The max of the spec row called `name`."""
    try:
        rows = corners.read_config(config).get("spec", [])
    except corners.ConfigError as error:
        raise RecordError(str(error)) from error
    for row in rows:
        if row.get("name") == name and "max" in row:
            return float(row["max"])
    raise RecordError(f"{config} has no spec row {name} with a max")


# Write the pages

def return_words(index, train):
    amplitude = f"{train.amplitudes[index] * 1e6:.1f} uA"
    if index == 0:
        return f"return 1 ({amplitude}, the first)"
    return f"return {index + 1} ({amplitude}, {train.spacings[index] * 1e9:.1f} ns after the one before)"


def run_lines(label, command, words):
    return ["## Run", "", f"This page and its figure come from `{command}` ({label}). {words}", ""]


def shown(path):
    """A path as the project's root sees it, where it lies inside."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def corner_words(result):
    return f"The corner is {result.model.corner.describe()}, and its model is read from {shown(result.model.folder)}."


def train_page(results, train, label, command, limits, figure, build):
    error_limit, delay_limit = limits
    lines = [
        "# Pulse train on the behavioural model",
        "",
        f"The fitted behavioural model of the front end ({MODEL}, compiled with OpenVAF) is driven at each "
        f"corner with one record of {train.starts.size} returns, which is too long for the transistors. Each "
        f"return is a photocurrent trapezoid with {EDGE_S * 1e12:.0f} ps edges and {(EDGE_S + TOP_S) * 1e9:g} ns "
        f"from mid-rise to mid-fall. Amplitudes are drawn uniformly from {AMPLITUDE_A[0] * 1e6:g} to "
        f"{AMPLITUDE_A[1] * 1e6:g} uA and spacings, start to start, uniformly from {SPACING_S[0] * 1e9:g} to "
        f"{SPACING_S[1] * 1e9:g} ns. A return that lands on the tail of the one before is measured like any other. "
        "The whole train is one PWL current into inp, and the supply is the corner's dc vdd.",
        "",
        f"The midband transimpedance is the model's own |outp - outn| at {measure.MIDBAND_HZ / 1e6:g} MHz, "
        "from an AC run in the same deck. The peak of every return is taken on outp - outn between its start "
        f"and {PEAK_WINDOW_S * 1e9:g} ns later, above the output at its start. The peak error is 20 log10 of "
        "the peak over transimpedance times amplitude, so a peak below the midband gain is negative. The peak "
        "time is found as in the pulse testbench, as the centre of the span within "
        f"{measure.PEAK_BAND * 100:g} % of the peak height, or on a sharp peak from a parabola through the "
        "largest point and its neighbours. The delay runs from the input's centre, midway between mid-rise and "
        "mid-fall, to that peak time.",
        "",
        f"The transient runs at reltol {RELTOL} with steps bounded at {TRAIN_MAX_STEP_S * 1e9:g} ns, and "
        "every input corner is a breakpoint. Truncation-error control therefore sets the step on each return, and "
        "the timing resolution is the largest step between the simulated points from which a peak time is "
        "interpolated, listed per corner below. On a single pole, the interpolated times agree with the pole's "
        "exact response within 0.2 ps (tests/test_records.py).",
        "",
        f"A return is listed as a miss when its peak error exceeds {error_limit:g} dB, and a corner when its "
        f"delay spread (latest minus earliest) exceeds {delay_limit:g} ps, the limits of the pulse rows "
        "pulse_amplitude and pulse_timing in signoff/seitia.limits.toml.",
        "",
    ]
    lines += run_lines(label, command, f"The train is drawn by numpy's default_rng with seed {SEED}, so every "
                       "corner sees the same returns. You can find every return's figures in "
                       f"{shown(build)}/CORNER/pulse-train/returns.csv, beside the deck and its log.")
    lines += [f"![Peak error and delay of every return at every corner]({figure})", ""]

    # list the misses
    lines += ["## Misses", ""]
    misses = []
    for result in results:
        name = result.model.corner.name
        over = np.nonzero(np.abs(result.errors_db) > error_limit)[0]
        for index in over[:LISTED_MISSES]:
            misses.append(f"- At {name}, the peak error of {return_words(index, train)} is {result.errors_db[index]:+.2f} dB.")
        if over.size > LISTED_MISSES:
            misses.append(f"- At {name}, {over.size - LISTED_MISSES} more returns lie beyond {error_limit:g} dB "
                          f"(every one is in {shown(result.folder / 'returns.csv')}).")
        width, _, _ = spread(result.delays)
        if width * 1e12 > delay_limit:
            misses.append(f"- At {name}, the delay spread is {width * 1e12:.2f} ps.")
    if misses:
        lines += [f"These returns and corners miss {error_limit:g} dB or {delay_limit:g} ps:", ""] + misses
    else:
        lines.append(f"Every return at every corner lies within {error_limit:g} dB, and every corner's delay "
                     f"spread is within {delay_limit:g} ps.")
    lines.append("")

    # write one table per corner
    for result in results:
        corner = result.model.corner
        worst = worst_index(result.errors_db)
        width, earliest, latest = spread(result.delays)
        resolution = max(peak.step for peak in result.peaks)
        lines += [f"## {corner.name}", "", corner_words(result), "",
                  "| Figure | Value | Return |", "|---|---|---|",
                  f"| Midband transimpedance | {20 * math.log10(result.transimpedance):.2f} dBOhm "
                  f"({result.transimpedance:.1f} Ohm) | |",
                  f"| Mean peak error | {np.mean(result.errors_db):+.3f} dB | |",
                  f"| Lowest peak error | {np.min(result.errors_db):+.3f} dB | "
                  f"{return_words(int(np.argmin(result.errors_db)), train)} |",
                  f"| Highest peak error | {np.max(result.errors_db):+.3f} dB | "
                  f"{return_words(int(np.argmax(result.errors_db)), train)} |",
                  f"| Largest peak error magnitude | {abs(result.errors_db[worst]):.3f} dB | "
                  f"{return_words(worst, train)} |",
                  f"| Median delay | {np.median(result.delays) * 1e12:.2f} ps | |",
                  f"| Earliest peak | {result.delays[earliest] * 1e12:.2f} ps | {return_words(earliest, train)} |",
                  f"| Latest peak | {result.delays[latest] * 1e12:.2f} ps | {return_words(latest, train)} |",
                  f"| Delay spread | {width * 1e12:.3f} ps | |",
                  f"| Timing resolution (largest step at a peak time) | {resolution * 1e12:.2f} ps | |",
                  f"| Simulated points | {result.points} | |",
                  f"| ngspice wall time | {result.seconds:.1f} s | |",
                  ""]
    return "\n".join(lines)


def spur_words(result):
    if result.spur_v < FLOOR_V:
        return f"none above {FLOOR_V * 1e9:g} nV"
    return f"{result.spur_v * 1e6:.2f} uV at {result.spur_hz / 1e6:.2f} MHz"


def gain_words(result):
    if result.supply_gain_db is None:
        return f"none, the output holds less than {FLOOR_V * 1e9:g} nV there"
    return f"{result.supply_gain_db:.2f} dB"


def ratio_words(result):
    if result.spur_v < FLOOR_V:
        return "no spur to compare"
    return f"{ratio_db(result.return_v, result.spur_v):.2f} dB"


def aggressor_page(results, label, command, gain_limit, figure, build):
    period = 1 / AGGRESSOR_HZ
    begin = SETTLE_PERIODS * period
    lines = [
        "# Supply aggressor on the behavioural model",
        "",
        f"The fitted behavioural model of the front end ({MODEL}, compiled with OpenVAF) is run at each corner "
        f"with a TDC-like aggressor on its supply. A square wave of {AGGRESSOR_SWING_V * 1e3:g} mV peak to peak "
        f"at {AGGRESSOR_HZ / 1e6:g} MHz, with {AGGRESSOR_EDGE_S * 1e12:g} ps edges and equal halves, is placed "
        "in series with the corner's dc vdd. It is centred on that vdd and starts at mid-rise, so the operating "
        "point sits at its mean. The aggressor toggles on every cycle and holds no random draw. One "
        f"{AGGRESSOR_RETURN_A * 1e6:g} uA return (the pulse train's trapezoid) starts at "
        f"{RETURN_PERIOD * period * 1e9:g} ns, on a rising edge of the aggressor.",
        "",
        f"The differential output outp - outn is resampled every {SAMPLE_S * 1e12:g} ps over "
        f"{WINDOW_PERIODS} aggressor periods, from {begin * 1e9:g} ns (after {SETTLE_PERIODS} periods of "
        f"start-up) to {(SETTLE_PERIODS + WINDOW_PERIODS) * period * 1e9:g} ns, which ends before the return. "
        "The spectrum takes a Hann window over that whole number of periods, so every aggressor harmonic falls "
        "on a bin and is given its exact amplitude. Amplitudes are peak values of each component. The largest "
        f"spur is the largest bin above the first {DC_BINS}, which hold the dc under the window. The supply gain "
        "is the output's amplitude at the aggressor frequency over the aggressor's own, taken from the same "
        "window of the PWL.",
        "",
        "The return's peak is taken between its start and "
        f"{PEAK_WINDOW_S * 1e9:g} ns later, above the mean output over the aggressor period before it, so the "
        "ripple at the peak counts against it. The page gives that peak over the largest spur in dB.",
        "",
        f"The transient runs at reltol {RELTOL} with steps bounded at {AGGRESSOR_MAX_STEP_S * 1e12:g} ps. The "
        f"window counts as settled when the output at {AGGRESSOR_HZ / 1e6:g} MHz differs between its two halves "
        f"by at most {SETTLED_PCT:g} %. A corner is listed as a miss when its window has not settled, when its supply gain "
        f"exceeds the {gain_limit:g} dB of the supply_rejection row in signoff/seitia.limits.toml, or when the "
        "return does not stand above the largest spur.",
        "",
    ]
    lines += run_lines(label, command, "The record holds no random draw. You can find each corner's deck, log "
                       f"and waveform in {shown(build)}/CORNER/aggressor if you need to look closer.")
    lines += [f"![Output spectrum and the return on the ripple at every corner]({figure})", ""]

    # list the misses
    lines += ["## Misses", ""]
    misses = []
    for result in results:
        name = result.model.corner.name
        if result.halves_pct > SETTLED_PCT:
            misses.append(f"- At {name}, the window has not settled (its halves differ by {result.halves_pct:.2f} %).")
        if result.supply_gain_db is not None and result.supply_gain_db > gain_limit:
            misses.append(f"- At {name}, the supply gain is {result.supply_gain_db:.2f} dB at {AGGRESSOR_HZ / 1e6:g} MHz.")
        if result.return_v <= result.spur_v:
            misses.append(f"- At {name}, the return's peak does not stand above the largest spur.")
    lines += misses if misses else [f"Every corner settled, kept its supply gain within {gain_limit:g} dB and "
                                    "held the return above the largest spur."]
    lines.append("")

    for result in results:
        corner = result.model.corner
        lines += [f"## {corner.name}", "", corner_words(result), "",
                  "| Figure | Value |", "|---|---|",
                  f"| Largest spur | {spur_words(result)} |",
                  f"| Output at {AGGRESSOR_HZ / 1e6:g} MHz | {result.fundamental_v * 1e6:.2f} uV |",
                  f"| Supply gain at {AGGRESSOR_HZ / 1e6:g} MHz | {gain_words(result)} |",
                  f"| Change at {AGGRESSOR_HZ / 1e6:g} MHz between the window's halves | {result.halves_pct:.3f} % |",
                  f"| Return peak above the ripple | {result.return_v * 1e3:.3f} mV, "
                  f"{result.return_time * 1e12:.0f} ps after its start |",
                  f"| Return peak over the largest spur | {ratio_words(result)} |",
                  f"| Simulated points | {result.points} |",
                  f"| ngspice wall time | {result.seconds:.1f} s |",
                  ""]
    return "\n".join(lines)


# Draw the figures

def _figure(rows, columns, title):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(rows, columns, figsize=(6 * columns, 1.2 + 2.6 * rows), squeeze=False)
    figure.suptitle("\n".join(textwrap.fill(line, 140) for line in title.splitlines()), fontsize=8)
    return pyplot, figure, axes


def plot_train(results, out, title):
    from matplotlib.ticker import MaxNLocator
    pyplot, figure, axes = _figure(len(results), 2, title)
    for result, (error_axis, delay_axis) in zip(results, axes):
        name = result.model.corner.name
        error_axis.hist(result.errors_db, bins=60, histtype="stepfilled", alpha=0.7)
        delay_axis.hist(result.delays * 1e12, bins=60, histtype="stepfilled", alpha=0.7, color="tab:orange")
        error_axis.set_title(f"{name}, peak error", fontsize=8)
        delay_axis.set_title(f"{name}, delay, spread {spread(result.delays)[0] * 1e12:.2f} ps", fontsize=8)
        for axis in (error_axis, delay_axis):
            axis.set_ylabel("returns", fontsize=8)
            axis.tick_params(labelsize=7)
            axis.xaxis.set_major_locator(MaxNLocator(6))
            axis.grid(True, alpha=0.3)
    axes[-1][0].set_xlabel("peak against Zt x I (dB)")
    axes[-1][1].set_xlabel("delay from the input's centre to the output peak (ps)")
    _save(pyplot, figure, out)


def plot_aggressor(results, out, title):
    pyplot, figure, ((spectrum_axis, return_axis),) = _figure(1, 2, title)
    for result in results:
        name = result.model.corner.name
        shown = result.freq > 0
        spectrum_axis.semilogy(result.freq[shown] / 1e9, np.maximum(result.amplitude[shown], 1e-12) * 1e6,
                               linewidth=0.8, label=f"{name}, {spur_words(result)}")
        near_time, near = result.window
        return_axis.plot((near_time - RETURN_PERIOD / AGGRESSOR_HZ) * 1e9, near * 1e3, linewidth=0.8, label=name)
    spectrum_axis.set_xlabel("frequency (GHz)")
    spectrum_axis.set_ylabel("outp - outn amplitude (uV)")
    spectrum_axis.set_xlim(0, SPECTRUM_SHOWN_HZ / 1e9)
    spectrum_axis.set_ylim(1e-2, None)
    return_axis.set_xlabel("time from the return's start (ns)")
    return_axis.set_ylabel("outp - outn about its mean (mV)")
    for axis in (spectrum_axis, return_axis):
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=7)
    _save(pyplot, figure, out)


def _save(pyplot, figure, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(out, dpi=110)
    pyplot.close(figure)


# Command line

def write_page(path, text):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    print(f"wrote {path}", flush=True)


def figure_link(md, png):
    """The figure's path as seen from the page."""
    md, png = Path(md).resolve(), Path(png).resolve()
    try:
        return str(png.relative_to(md.parent))
    except ValueError:
        return str(png)


def pulse_train(args, command):
    models = model_folders(args.runs, args.config)
    limits = (spec_limit("pulse_amplitude", args.config), spec_limit("pulse_timing", args.config))
    train = draw_train(args.returns)
    results = [run_train(model, train, args.build) for model in models]
    title = f"Pulse train of {train.starts.size} returns, seed {SEED}, {len(results)} corners\n{command}, {args.label}"
    plot_train(results, args.out_png, title)
    print(f"wrote {args.out_png}", flush=True)
    write_page(args.out_md, train_page(results, train, args.label, command, limits,
                                       figure_link(args.out_md, args.out_png), args.build))


def aggressor(args, command):
    models = model_folders(args.runs, args.config)
    gain_limit = spec_limit("supply_rejection", args.config)
    results = [run_aggressor(model, args.build) for model in models]
    title = (f"Supply aggressor, {AGGRESSOR_SWING_V * 1e3:g} mV at {AGGRESSOR_HZ / 1e6:g} MHz, "
             f"{len(results)} corners\n{command}, {args.label}")
    plot_aggressor(results, args.out_png, title)
    print(f"wrote {args.out_png}", flush=True)
    write_page(args.out_md, aggressor_page(results, args.label, command, gain_limit,
                                           figure_link(args.out_md, args.out_png), args.build))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    parser = argparse.ArgumentParser(prog="python3 -m seitia.records",
                                     description="Run long records on the fitted behavioural model at every corner.")
    commands = parser.add_subparsers(dest="command", required=True)
    for name, about in (("pulse-train", "a train of returns of random amplitude and spacing"),
                        ("aggressor", "a square wave on the supply with one return")):
        sub = commands.add_parser(name, help=about)
        sub.add_argument("--runs", type=Path, required=True, help="folder with one model folder per corner")
        sub.add_argument("--out-md", type=Path, required=True)
        sub.add_argument("--out-png", type=Path, required=True)
        sub.add_argument("--label", required=True, help="words naming the run and its commit")
        sub.add_argument("--build", type=Path, default=BUILD, help="folder for the decks and waveforms")
        sub.add_argument("--config", type=Path, default=corners.CONFIG, help="configuration that sets the corners")
        if name == "pulse-train":
            sub.add_argument("--returns", type=int, default=RETURNS)
    args = parser.parse_args(argv)
    command = shlex.join(["python3", "-m", "seitia.records", *argv])
    try:
        (pulse_train if args.command == "pulse-train" else aggressor)(args, command)
    except RecordError as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
