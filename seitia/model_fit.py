"""seitia model fit"""

import math

import numpy as np
import scipy.optimize

from seitia import measure

SIGNAL = ("zt", "fl", "ql", "fn", "fp", "fz", "f1", "q1", "f2", "q2", "fa")
NOISE = ("in_white", "f_rise", "in_low", "f_low")
SUPPLY = ("ks", "fsh", "ksl", "fsl", "fsz", "fsp1", "fsp2")

# Bands of each fit and of its acceptance
SIGNAL_FIT_HZ = (1e5, 2e10)
SIGNAL_CHECK_HZ = (1e6, 1e10)
SIGNAL_LIMIT_DB = 1.5
SIGNAL_LIMIT_DEG = 15.0
NOISE_FIT_HZ = (1e6, 1e10)
NOISE_CHECK_HZ = (1e6, 4e9)
NOISE_LIMIT_PCT = 5.0
NOISE_OUTSIDE_WEIGHT = 0.1
SUPPLY_FIT_HZ = (1e5, 1.2e9)
SUPPLY_PHASE_WEIGHT = 0.1
SUPPLY_OUTSIDE_WEIGHT = 0.3
SUPPLY_HIGH_PASS_FLOOR_HZ = 1e3
SUPPLY_CHECK_HZ = (1e6, 1e9)
SUPPLY_LIMIT_DB = 3.0


class FitError(ValueError):
    """A response that cannot be fitted, or a fit that does not match its response."""


def check_response(freq, values, band, name):
    """The samples of a response inside band, after checking that they can be fitted."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise FitError(f"{name}: {freq.shape} frequencies against {values.shape} values")
    if freq.size < 20:
        raise FitError(f"{name}: {freq.size} points, too few to fit")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{name}: holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise FitError(f"{name}: frequencies do not rise")
    if freq[0] > band[0] * 1.001 or freq[-1] < band[1] * 0.999:
        raise FitError(f"{name}: covers {freq[0]:.3g} to {freq[-1]:.3g} Hz, not {band[0]:.3g} to {band[1]:.3g} Hz")
    if np.any(values == 0):
        raise FitError(f"{name}: holds a zero")
    inside = (freq >= band[0] * 0.999) & (freq <= band[1] * 1.001)
    return freq[inside], values[inside]


def validate(params, names):
    """Raise unless every parameter is present and finite, with every pole and Q positive."""
    missing = [name for name in names if name not in params]
    if missing:
        raise FitError(f"missing parameters: {', '.join(missing)}")
    for name in names:
        value = params[name]
        if not math.isfinite(value):
            raise FitError(f"{name} = {value} is not finite")
        signed = name in ("fz", "fsz", "ks", "ksl")
        if not signed and value <= 0:
            raise FitError(f"{name} = {value:.4g} must be positive")
        if name in ("fz", "fsz") and value == 0:
            raise FitError(f"{name} is zero")


# Responses, written exactly as the Verilog-A model computes them

def signal_response(params, freq):
    validate(params, SIGNAL)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    wl, wn = 2 * np.pi * params["fl"], 2 * np.pi * params["fn"]
    low = (s**2 / wl**2 + s / wn) / (s**2 / wl**2 + s / (params["ql"] * wl) + 1)
    real = (1 + s / (2 * np.pi * params["fz"])) / (1 + s / (2 * np.pi * params["fp"]))
    pairs = 1.0
    for f, q in ((params["f1"], params["q1"]), (params["f2"], params["q2"])):
        w = 2 * np.pi * f
        pairs = pairs / (s**2 / w**2 + s / (q * w) + 1)
    wa = 2 * np.pi * params["fa"]
    return params["zt"] * low * real * pairs * (1 - s / wa) / (1 + s / wa)


def supply_response(params, freq):
    validate(params, SUPPLY)
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    high = (s / (2 * np.pi * params["fsh"])) / (1 + s / (2 * np.pi * params["fsh"]))
    low = params["ksl"] / (1 + s / (2 * np.pi * params["fsl"]))
    zero = 1 + s / (2 * np.pi * params["fsz"])
    poles = (1 + s / (2 * np.pi * params["fsp1"])) * (1 + s / (2 * np.pi * params["fsp2"]))
    return high * (low + params["ks"] * zero / poles)


def noise_density(params, freq):
    """Input-referred current noise density in A^2/Hz."""
    validate(params, NOISE)
    f = np.asarray(freq, dtype=float)
    white = params["in_white"] ** 2 * (1 + (f / params["f_rise"]) ** 2)
    return white + params["in_low"] ** 2 / (1 + (f / params["f_low"]) ** 2)


# Shared least-squares step

def _solve(residual, starts, evaluations=20000):
    best = None
    for start in starts:
        try:
            result = scipy.optimize.least_squares(residual, start, method="lm", max_nfev=evaluations)
        except (ValueError, FloatingPointError):
            continue
        if np.all(np.isfinite(result.fun)) and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise FitError("no start converged")
    return best.x


def _log_ratio(model, data):
    ratio = model / data
    if np.any(~np.isfinite(ratio)) or np.any(ratio == 0):
        return np.full(2 * ratio.size, 1e3)
    value = np.log(ratio)
    return np.concatenate([value.real, value.imag])


# Signal path

def _signal_params(x):
    names = ("zt", "fl", "ql", "fn", "fp", "f1", "q1", "f2", "q2", "fa")
    params = {name: float(np.exp(value)) for name, value in zip(names, np.clip(np.delete(x, 5), -60, 60))}
    params["fz"] = float(1 / (2 * np.pi * x[5] * 1e-10)) if x[5] != 0 else math.inf
    return params


def _signal_vector(params):
    x = [math.log(params[name]) for name in ("zt", "fl", "ql", "fn", "fp")]
    x.append(1 / (2 * math.pi * params["fz"]) / 1e-10)
    x += [math.log(params[name]) for name in ("f1", "q1", "f2", "q2", "fa")]
    return np.array(x)


def _signal_starts(freq, response):
    """Starting points from the response's own midband, low corner and bandwidth."""
    magnitude = abs(response)
    midband = float(np.interp(math.log(1e8), np.log(freq), magnitude))
    below = freq[(magnitude < midband / math.sqrt(2)) & (freq < 1e8)]
    above = freq[(magnitude < midband / math.sqrt(2)) & (freq > 1e8)]
    low = float(below[-1]) if below.size else 2e5
    band = float(above[0]) if above.size else 5e9
    starts = []
    for zero in (0.6, -0.6):
        for q1, spread in ((1.3, 1.8), (0.8, 2.5), (1.6, 1.4)):
            starts.append(_signal_vector({
                "zt": midband, "fl": low, "ql": 0.7, "fn": 10 * low, "fp": 0.35 * band, "fz": zero * band,
                "f1": band, "q1": q1, "f2": spread * band, "q2": 0.5, "fa": 30e9}))
    return starts


def _order_pairs(params):
    """Put the lower pole pair first; the response does not change."""
    if params["f1"] > params["f2"]:
        params["f1"], params["f2"] = params["f2"], params["f1"]
        params["q1"], params["q2"] = params["q2"], params["q1"]
    return params


def signal_errors(params, freq, response, band=SIGNAL_CHECK_HZ):
    """Largest magnitude (dB) and phase (deg) error of the model against a response within band."""
    freq, response = check_response(freq, response, band, "signal response")
    ratio = signal_response(params, freq) / response
    return float(np.max(abs(20 * np.log10(abs(ratio))))), float(np.max(abs(np.angle(ratio, deg=True))))


def check_signal(params, freq, response):
    error_db, error_deg = signal_errors(params, freq, response)
    if error_db > SIGNAL_LIMIT_DB or error_deg > SIGNAL_LIMIT_DEG:
        raise FitError(f"signal fit is {error_db:.2f} dB and {error_deg:.1f} deg off, "
                       f"against {SIGNAL_LIMIT_DB} dB and {SIGNAL_LIMIT_DEG} deg")
    return error_db, error_deg


def fit_signal(freq, response):
    """Fit the differential transimpedance, complex, in ohm."""
    freq_fit, data = check_response(freq, response, SIGNAL_FIT_HZ, "signal response")
    x = _solve(lambda x: _log_ratio(signal_response(_signal_params(x), freq_fit), data),
               _signal_starts(freq_fit, data))
    params = _order_pairs(_signal_params(x))
    validate(params, SIGNAL)
    check_signal(params, freq, response)
    return params


# Input-referred noise

def noise_rms(density, freq, band=NOISE_CHECK_HZ):
    """Integrated current noise in A rms over band, from a density in A^2/Hz."""
    return measure.integrate_noise(freq, np.sqrt(density), *band)


def check_noise(params, freq, density):
    check_response(freq, density, NOISE_FIT_HZ, "noise density")
    freq, density = np.asarray(freq, dtype=float), np.asarray(density, dtype=float)
    data, model = noise_rms(density, freq), noise_rms(noise_density(params, freq), freq)
    error = abs(model / data - 1) * 100
    if error > NOISE_LIMIT_PCT:
        raise FitError(f"noise fit integrates {error:.1f} % off, against {NOISE_LIMIT_PCT} %")
    return error


def fit_noise(freq, density):
    """Fit the input-referred density, in A^2/Hz.

    The shape is fitted on a log scale, with the band above 4 GHz weighted lightly because it adds
    little to the integrated noise. The white and rising parts are then scaled together so that the
    model integrates to the transistors' noise from 1 MHz to 4 GHz, because the density dips near
    4 GHz where the f-squared term cannot follow it.
    """
    freq_fit, data = check_response(freq, density, NOISE_FIT_HZ, "noise density")
    if np.any(data <= 0):
        raise FitError("noise density: holds a value that is not positive")
    middle = (freq_fit > 5e7) & (freq_fit < 2e9)
    white = float(np.median(data[middle])) if np.any(middle) else float(np.median(data))
    start = np.log([math.sqrt(white), 7e9, 3 * math.sqrt(data[0]), 1e6])
    weight = np.where(freq_fit <= NOISE_CHECK_HZ[1] * 1.001, 1.0, NOISE_OUTSIDE_WEIGHT)

    def residual(x):
        params = dict(zip(NOISE, np.exp(np.clip(x, -60, 60))))
        return np.log(noise_density(params, freq_fit) / data) * weight

    x = _solve(residual, [start, start + np.log([1, 0.5, 1, 0.3])])
    params = {name: float(value) for name, value in zip(NOISE, np.exp(x))}
    validate(params, NOISE)

    # Scale the white part to the integrated noise
    target = noise_rms(np.asarray(density, dtype=float), freq) ** 2
    f = np.asarray(freq, dtype=float)
    low = noise_rms(params["in_low"] ** 2 / (1 + (f / params["f_low"]) ** 2), f) ** 2
    shaped = noise_rms(params["in_white"] ** 2 * (1 + (f / params["f_rise"]) ** 2), f) ** 2
    if not (target > low and shaped > 0):
        raise FitError("the low-frequency noise alone exceeds the integrated noise")
    params["in_white"] *= math.sqrt((target - low) / shaped)
    check_noise(params, freq, density)
    return params


# Supply to differential output

def supply_errors(params, freq, response, band=SUPPLY_CHECK_HZ):
    """Largest gain of the model and of the response within band, in dB, and their difference."""
    freq, response = check_response(freq, response, band, "supply response")
    model = 20 * np.log10(abs(supply_response(params, freq)))
    data = 20 * np.log10(abs(response))
    return float(np.max(model)), float(np.max(data)), float(np.max(abs(model - data)))


def check_supply(params, freq, response):
    largest_model, largest_data, worst = supply_errors(params, freq, response)
    if abs(largest_model - largest_data) > 0.5 or worst > SUPPLY_LIMIT_DB:
        raise FitError(f"supply fit is {worst:.2f} dB off at worst and {largest_model - largest_data:+.2f} dB "
                       f"at its largest gain, against {SUPPLY_LIMIT_DB} dB and 0.5 dB")
    return largest_model - largest_data


def fit_supply(freq, response):
    """Fit the supply-to-differential-output gain, complex, in V/V.

    The fit follows the magnitude closely and the phase loosely, and weights the band of the
    supply row (1 MHz to 1 GHz) over its edges. The high-pass corner stays above 1 kHz so that
    the model passes no DC from vdd to its output. Both paths are then scaled so that the model's
    largest gain in that band is the transistors'.
    """
    freq_fit, data = check_response(freq, response, SUPPLY_FIT_HZ, "supply response")
    inside = (freq_fit >= SUPPLY_CHECK_HZ[0] * 0.999) & (freq_fit <= SUPPLY_CHECK_HZ[1] * 1.001)
    weight = np.where(inside, 1.0, SUPPLY_OUTSIDE_WEIGHT)

    def params_of(x):
        logs = np.clip(x[[1, 3, 5, 6]], -60, 60)
        return {"ks": float(x[0]), "fsh": float(SUPPLY_HIGH_PASS_FLOOR_HZ + np.exp(logs[0])), "ksl": float(x[2]),
                "fsl": float(np.exp(logs[1])), "fsz": float(1 / (2 * np.pi * x[4] * 1e-10)) if x[4] != 0 else math.inf,
                "fsp1": float(np.exp(logs[2])), "fsp2": float(np.exp(logs[3]))}

    def residual(x):
        value = _log_ratio(supply_response(params_of(x), freq_fit), data)
        half = value.size // 2
        return np.concatenate([value[:half] * weight, value[half:] * weight * SUPPLY_PHASE_WEIGHT])

    band = abs(data[np.argmin(abs(freq_fit - 1e8))])
    low = abs(data[0])
    starts = []
    for sign in (1.0, -1.0):
        for low_sign in (1.0, -1.0):
            for high, pole in ((3e4, 2e9), (1e4, 5e8)):
                starts.append(np.array([sign * band, math.log(high), low_sign * low, math.log(3e5),
                                        0.1, math.log(pole), math.log(2e10)]))
    x = _solve(residual, starts, evaluations=4000)
    params = params_of(x)
    if params["fsp1"] > params["fsp2"]:
        params["fsp1"], params["fsp2"] = params["fsp2"], params["fsp1"]
    validate(params, SUPPLY)

    # Scale both paths to the transistors' largest gain
    largest_model, largest_data, _ = supply_errors(params, freq, response)
    scale = 10 ** ((largest_data - largest_model) / 20)
    params["ks"] *= scale
    params["ksl"] *= scale
    check_supply(params, freq, response)
    return params
