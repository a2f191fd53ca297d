"""seitia response fitting"""

import math
from dataclasses import dataclass, replace

import numpy as np
import scipy.linalg

FIT_TARGET = 1e-4


def _full_set(poles):
    return np.concatenate([[p] if p.imag == 0 else [p, p.conjugate()] for p in poles])


def _upper_poles(values):
    """One entry per real pole or complex pair, with unstable poles flipped into the left half plane."""
    values = np.where(values.real > 0, -values.conj(), values)
    kept = [v for v in values if v.imag >= 0]
    return np.array([v.real + 0j if abs(v.imag) < 1e-9 * abs(v) else v for v in kept])


def _basis(s, poles):
    """Real partial-fraction basis, one column per real pole and two per complex pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - pole.conjugate()))
            columns.append(1j / (s - pole) - 1j / (s - pole.conjugate()))
    return np.array(columns).T


def _state_matrix(poles):
    blocks, inputs = [], []
    for pole in poles:
        if pole.imag == 0:
            blocks.append(np.array([[pole.real]]))
            inputs.append([1.0])
        else:
            blocks.append(np.array([[pole.real, pole.imag], [-pole.imag, pole.real]]))
            inputs.append([2.0, 0.0])
    return scipy.linalg.block_diag(*blocks), np.concatenate(inputs)


@dataclass(frozen=True)
class RationalFit:
    poles: np.ndarray
    coefficients: np.ndarray
    scale_hz: float
    error: float = math.nan

    def __call__(self, freq):
        return _basis(2j * np.pi * np.asarray(freq), self.poles) @ self.coefficients

    def all_poles(self):
        return _full_set(self.poles)

    def zeros(self):
        """Finite zeros, as generalized eigenvalues of the fit's state-space pencil."""
        omega = 2 * np.pi * self.scale_hz
        a, b = _state_matrix(self.poles / omega)
        # Zeros do not depend on the scale of c, and a tiny c upsets the QZ step
        c = self.coefficients / np.linalg.norm(self.coefficients)
        size = a.shape[0]
        pencil = np.block([[a, b[:, None]], [c[None, :], np.zeros((1, 1))]])
        mass = np.zeros_like(pencil)
        mass[:size, :size] = np.eye(size)
        values = scipy.linalg.eigvals(pencil, mass)
        return values[np.isfinite(values)] * omega


def _least_squares(matrix, target):
    """Real least-squares solution of a complex system, with columns scaled to unit norm."""
    stacked = np.vstack([matrix.real, matrix.imag])
    norms = np.linalg.norm(stacked, axis=0)
    solution = np.linalg.lstsq(stacked / norms, np.concatenate([target.real, target.imag]), rcond=None)[0]
    return solution / norms


def vector_fit(freq, response, order, rounds=40, scale_hz=1e10):
    """Fit a strictly proper rational function with `order` poles to a sampled complex response.

    The fit weights every point by 1/|response|, so its error is spread evenly in dB. Poles and
    coefficients are in rad/s, and `error` is the largest relative error over the samples.
    """
    omega = 2 * np.pi * scale_hz
    s = 2j * np.pi * np.asarray(freq) / omega
    magnitude = float(np.median(abs(np.asarray(response))))
    h = np.asarray(response, dtype=complex) / magnitude
    weight = 1 / abs(h)

    # Start from lightly damped pairs spread over the band
    peaks = np.geomspace(abs(s[0]) * 2, abs(s[-1]), order // 2)
    poles = np.array([complex(-b / 100, b) for b in peaks])
    if order % 2:
        poles = np.append(poles, complex(-abs(s[-1]) / 2, 0))

    # Move the poles to the zeros of the weighting function
    for _ in range(rounds):
        phi = _basis(s, poles)
        solution = _least_squares(np.hstack([phi, -h[:, None] * phi]) * weight[:, None], h * weight)
        a, b = _state_matrix(poles)
        moved = _upper_poles(np.linalg.eigvals(a - np.outer(b, solution[phi.shape[1]:])))
        old, new = np.sort_complex(_full_set(poles)), np.sort_complex(_full_set(moved))
        poles = moved
        if old.size == new.size and np.max(abs(new - old) / abs(old)) < 1e-10:
            break

    # Solve for the residues with the poles held
    coefficients = _least_squares(_basis(s, poles) * weight[:, None], h * weight)
    fit = RationalFit(poles * omega, coefficients * omega * magnitude, scale_hz)
    return replace(fit, error=float(np.max(abs(fit(freq) / np.asarray(response) - 1))))


def fit_response(freq, response, orders=range(6, 25, 2), tolerance=FIT_TARGET):
    """The lowest-order fit within the tolerance, or the best one tried."""
    best = None
    for order in orders:
        fit = vector_fit(freq, response, order)
        if best is None or fit.error < best.error:
            best = fit
        if fit.error <= tolerance:
            return fit
    return best


@dataclass(frozen=True)
class StageFit:
    zero_rate: float
    zero: object
    cancelled: object
    pair: object


def stage_fits(fit, rates, guides):
    """Feedback zero, the pole nearest it and the remaining pair of each stage in a fitted response.

    rates[k] is stage k's R/L in rad/s and guides[k] the lowest pair that stage k owns in the
    chain model. The zero is the left-half-plane zero nearest R/L within a factor of two. It can be
    complex, because a nearly cancelled doublet is often fitted as two complex pairs. Each stage's
    pair is the fitted pair nearest its guide, and no fitted pair serves two stages.
    """
    zeros = [z for z in fit.zeros() if z.real < 0 and z.imag >= 0]
    poles = fit.all_poles()
    pairs = [p for p in poles if p.imag > 0]

    # Pair each stage with a fitted pair, nearest first
    candidates = sorted((abs(pair - guide) / abs(guide), k, j) for k, guide in guides.items() for j, pair in enumerate(pairs))
    assigned = {}
    for _, k, j in candidates:
        if k not in assigned and j not in assigned.values():
            assigned[k] = j

    results = []
    for k, rate in enumerate(rates):
        near = [z for z in zeros if abs(math.log(abs(z) / rate)) <= math.log(2)]
        zero = min(near, key=lambda z: abs(math.log(abs(z) / rate))) if near else None
        cancelled = min(poles, key=lambda p: abs(p - zero)) if zero is not None else None
        pair = pairs[assigned[k]] if k in assigned else None
        results.append(StageFit(rate, zero, cancelled, pair))
    return results
