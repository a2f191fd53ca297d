"""Figures of the seitia benches, computed from ngspice wrdata files."""

import numpy as np

MIDBAND_HZ = 100e6
PEAKING_TOP_HZ = 20e9


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked of it."""


def read_wrdata(path, columns, min_rows=2):
    """Read an ngspice wrdata file of `columns` real vectors against one scale.

    wrdata writes a scale and a value column for every vector, so a file of
    n vectors has 2n columns. Returns the scale and an array of shape (n, points).
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {2 * columns} columns, found {data.shape[1]}")
    if data.shape[0] < min_rows:
        raise MeasureError(f"{path}: expected at least {min_rows} rows, found {data.shape[0]}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    scale = data[:, 0]
    return scale, data[:, 1::2].T


def _check_axis(x, name):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1 or x.size < 2:
        raise MeasureError(f"{name} needs at least two points")
    if np.any(np.diff(x) <= 0):
        raise MeasureError(f"{name} must rise monotonically")
    return x


def value_at(freq, db, at_hz):
    """Interpolate a magnitude in dB at one frequency, on a log axis."""
    freq = _check_axis(freq, "frequency")
    if not freq[0] <= at_hz <= freq[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep")
    return float(np.interp(np.log10(at_hz), np.log10(freq), db))


def bandwidth(freq, db, midband_hz=MIDBAND_HZ):
    """First frequency above midband where the response is 3 dB below midband."""
    freq = _check_axis(freq, "frequency")
    db = np.asarray(db, dtype=float)
    reference = value_at(freq, db, midband_hz)
    above = freq >= midband_hz
    f_up, d_up = freq[above], db[above]
    below = np.nonzero(d_up <= reference - 3.0)[0]
    if below.size == 0:
        raise MeasureError("the response never falls 3 dB below midband within the sweep")
    k = below[0]
    if k == 0:
        return float(f_up[0])
    # interpolate the crossing on a log frequency axis
    x0, x1 = np.log10(f_up[k - 1]), np.log10(f_up[k])
    y0, y1 = d_up[k - 1] - (reference - 3.0), d_up[k] - (reference - 3.0)
    return float(10 ** (x0 + (x1 - x0) * y0 / (y0 - y1)))


def peaking(freq, db, midband_hz=MIDBAND_HZ, top_hz=PEAKING_TOP_HZ):
    """Largest excess over midband between midband and top_hz, 0 dB if none."""
    freq = _check_axis(freq, "frequency")
    db = np.asarray(db, dtype=float)
    if freq[-1] < top_hz:
        raise MeasureError(f"the sweep stops below {top_hz:g} Hz")
    reference = value_at(freq, db, midband_hz)
    window = (freq >= midband_hz) & (freq <= top_hz)
    return max(0.0, float(np.max(db[window]) - reference))


def integrate_noise(freq, density, low_hz, high_hz):
    """RMS value of a noise density (unit per root hertz) between two frequencies."""
    freq = _check_axis(freq, "frequency")
    density = np.asarray(density, dtype=float)
    if freq[0] > low_hz * (1 + 1e-9) or freq[-1] < high_hz * (1 - 1e-9):
        raise MeasureError("the noise sweep does not span the integration band")
    if np.any(density < 0):
        raise MeasureError("a noise density is negative")
    grid = np.logspace(np.log10(low_hz), np.log10(high_hz), 4000)
    power = np.interp(np.log10(grid), np.log10(freq), density**2)
    return float(np.sqrt(np.trapezoid(power, grid)))


def largest_gain(freq, db, low_hz, high_hz):
    """Largest gain in dB between two frequencies, both ends included."""
    freq = _check_axis(freq, "frequency")
    db = np.asarray(db, dtype=float)
    if freq[0] > low_hz * (1 + 1e-9) or freq[-1] < high_hz * (1 - 1e-9):
        raise MeasureError("the sweep does not span the band")
    window = (freq >= low_hz * (1 - 1e-9)) & (freq <= high_hz * (1 + 1e-9))
    ends = [value_at(freq, db, low_hz), value_at(freq, db, high_hz)]
    return float(max(np.max(db[window]), *ends))


PEAK_BAND = 0.05


def pulse_peak(time, signal, start, stop, band=PEAK_BAND):
    """Peak height above the baseline before `start`, and its time, within [start, stop].

    The peak time is the centre of the span around the largest sample in which the output stays
    within `band` of the peak height. On a sharp peak that span holds only the peak sample, and a
    parabola through it and its neighbours refines both height and time. On a settled top, where
    the largest sample wanders with ripple far below the amplitude tolerance, it is the middle of
    the top.
    """
    time = _check_axis(time, "time")
    signal = np.asarray(signal, dtype=float)
    before = time < start
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    baseline = float(np.mean(signal[before][-max(2, np.count_nonzero(before) // 4):]))
    window = np.nonzero((time >= start) & (time <= stop))[0]
    if window.size < 3:
        raise MeasureError("too few samples in the pulse window")
    height, peak_time, _ = peak_above(time, signal, window, baseline, band)
    return height, peak_time


def peak_above(time, signal, window, baseline, band=PEAK_BAND):
    """Peak height above `baseline`, its time and the local time step, among the samples `window`."""
    k = window[np.argmax(signal[window])]
    height = signal[k] - baseline
    if height <= 0 or k in (window[0], window[-1]):
        raise MeasureError("the output has no peak inside the pulse window")

    # find the span within the band around the peak
    level = baseline + (1 - band) * height
    first, last = k, k
    while first > window[0] and signal[first - 1] >= level:
        first -= 1
    while last < window[-1] and signal[last + 1] >= level:
        last += 1
    if first == window[0] or last == window[-1]:
        raise MeasureError("the output stays near its peak up to the edge of the pulse window")

    # refine a sharp peak with a parabola, centred on the peak sample for conditioning
    step = float(max(time[first] - time[first - 1], time[last + 1] - time[last]))
    if first == last:
        unit = time[k + 1] - time[k]
        offsets = (time[k - 1 : k + 2] - time[k]) / unit
        a, b, c = np.polyfit(offsets, signal[k - 1 : k + 2], 2)
        vertex = -b / (2 * a)
        return float(a * vertex**2 + b * vertex + c - baseline), float(time[k] + vertex * unit), step

    # take the middle of a settled top, interpolating its edges
    rise = time[first - 1] + (level - signal[first - 1]) * (time[first] - time[first - 1]) / (signal[first] - signal[first - 1])
    fall = time[last] + (signal[last] - level) * (time[last + 1] - time[last]) / (signal[last] - signal[last + 1])
    return float(height), float((rise + fall) / 2), step


def peak_error_db(height, transimpedance_ohm, current_a):
    """Magnitude of the peak's deviation from transimpedance times input, in dB."""
    if height <= 0 or transimpedance_ohm <= 0 or current_a <= 0:
        raise MeasureError("peak, transimpedance and current must be positive")
    return abs(20 * np.log10(height / (transimpedance_ohm * current_a)))


def overshoot_pct(time, signal, start, settle_from):
    """Step overshoot in percent of the settled step, settled value averaged after settle_from."""
    time = _check_axis(time, "time")
    signal = np.asarray(signal, dtype=float)
    before = time < start
    settled = time >= settle_from
    if np.count_nonzero(before) < 2 or np.count_nonzero(settled) < 2:
        raise MeasureError("no baseline or settled part in the step")
    baseline = float(np.mean(signal[before]))
    final = float(np.mean(signal[settled]))
    step = final - baseline
    if step <= 0:
        raise MeasureError("the step does not rise")
    peak = float(np.max(signal[(time >= start) & (time < settle_from)])) - baseline
    return max(0.0, 100 * (peak - step) / step)


def tail_pct(time, signal, start, peak_end, after):
    """Signal a time `after` past peak_end, in percent of the peak, both above the baseline before start."""
    time = _check_axis(time, "time")
    signal = np.asarray(signal, dtype=float)
    before = time < start
    if np.count_nonzero(before) < 2:
        raise MeasureError("no baseline before the pulse")
    at = peak_end + after
    if not time[0] <= at <= time[-1]:
        raise MeasureError(f"the record ends before {at * 1e9:.3f} ns")
    baseline = float(np.mean(signal[before]))
    peak = float(np.max(signal[(time >= start) & (time <= peak_end)])) - baseline
    if peak <= 0:
        raise MeasureError("the pulse does not rise")
    return 100 * (float(np.interp(at, time, signal)) - baseline) / peak


def phase_margin(freq, gain_db, phase_deg):
    """Phase margin at the first unity-gain crossing of a loop gain.

    The phase is unwrapped and taken as that of the loop gain T = -A B, so a stable
    negative-feedback loop starts near 0 degrees at low frequency and the margin is
    180 degrees plus the phase at the crossing.
    """
    freq = _check_axis(freq, "frequency")
    gain_db = np.asarray(gain_db, dtype=float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, dtype=float)))
    if gain_db[0] <= 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    crossing = np.nonzero(gain_db <= 0)[0]
    if crossing.size == 0:
        raise MeasureError("the loop gain never crosses unity within the sweep")
    k = crossing[0]
    fraction = gain_db[k - 1] / (gain_db[k - 1] - gain_db[k])
    phase_at = phase[k - 1] + fraction * (phase[k] - phase[k - 1])
    f_unity = 10 ** (np.log10(freq[k - 1]) + fraction * (np.log10(freq[k]) - np.log10(freq[k - 1])))
    return float(180 + np.degrees(phase_at)), float(f_unity)
