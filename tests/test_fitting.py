"""Tests of the response fitting"""

import math

import numpy as np
import pytest

from seitia import fitting

GHZ = 2 * math.pi * 1e9


def rational(freq, zeros, poles, gain):
    s = 2j * np.pi * freq
    return gain * np.prod([s - z for z in zeros], axis=0) / np.prod([s - p for p in poles], axis=0)


def test_fit_recovers_known_poles_and_zeros():
    poles = np.array([-3 + 4j, -3 - 4j, -9 + 12j, -9 - 12j, -20]) * GHZ
    zeros = np.array([-5, 40]) * GHZ
    freq = np.geomspace(1e7, 5e10, 300)
    fit = fitting.vector_fit(freq, rational(freq, zeros, poles, 1e14), order=5)
    assert fit.error < 1e-8
    assert np.sort_complex(fit.all_poles()) == pytest.approx(np.sort_complex(poles), rel=1e-6)

    # The zero in the right half plane must keep its sign
    assert np.sort_complex(fit.zeros()) == pytest.approx(np.sort_complex(zeros), rel=1e-6)


def test_fit_order_grows_until_the_error_is_met():
    poles = np.array([-1 + 6j, -1 - 6j, -4 + 2j, -4 - 2j, -2 + 15j, -2 - 15j]) * GHZ
    freq = np.geomspace(1e7, 5e10, 300)
    fit = fitting.fit_response(freq, rational(freq, [], poles, 1e30))
    assert len(fit.all_poles()) == 6
    assert fit.error <= fitting.FIT_TARGET


def test_stage_fits_pick_the_zero_and_pair_of_each_stage():
    # Stage 1 has R/L at 9 GHz with a zero at 10 GHz beside a pole at 11 GHz, stage 2 a zero far off
    poles = np.array([-11, -6 + 8j, -6 - 8j, -2 + 14j, -2 - 14j]) * GHZ
    zeros = np.array([-10]) * GHZ
    freq = np.geomspace(1e7, 5e10, 300)
    fit = fitting.vector_fit(freq, rational(freq, zeros, poles, 1e30), order=5)
    guides = {0: (-6.2 + 8.1j) * GHZ, 1: (-2.1 + 13.8j) * GHZ}
    first, second = fitting.stage_fits(fit, [9 * GHZ, 300 * GHZ], guides)
    assert first.zero == pytest.approx(-10 * GHZ, rel=1e-6)
    assert first.cancelled == pytest.approx(-11 * GHZ, rel=1e-6)
    assert first.pair == pytest.approx((-6 + 8j) * GHZ, rel=1e-6)
    assert second.zero is None and second.cancelled is None
    assert second.pair == pytest.approx((-2 + 14j) * GHZ, rel=1e-6)
