"""Tests of the model fit"""

import math

import numpy as np
import pytest

from seitia import model_bench, model_fit

FREQ = np.geomspace(1e5, 4e10, 265)

SIGNAL = {"zt": 770.0, "fl": 2.0e5, "ql": 0.72, "fn": 3.0e6, "fp": 1.8e9, "fz": 3.2e9,
          "f1": 5.1e9, "q1": 1.4, "f2": 9.2e9, "q2": 0.5, "fa": 3.2e10}
NOISE = {"in_white": 24e-12, "f_rise": 7.5e9, "in_low": 1.3e-10, "f_low": 1.1e6}
SUPPLY = {"ks": -0.025, "fsh": 2.0e4, "ksl": 0.06, "fsl": 3.0e5, "fsz": 4.0e9, "fsp1": 1.5e9, "fsp2": 2.0e10}


def close(fitted, known, names, tolerance=0.01):
    return {name: (fitted[name], known[name]) for name in names
            if abs(fitted[name] / known[name] - 1) > tolerance}


# Signal path

def test_known_pole_and_zero_come_back():
    print("fitting a response of known poles and zeros")
    fitted = model_fit.fit_signal(FREQ, model_fit.signal_response(SIGNAL, FREQ))
    assert close(fitted, SIGNAL, model_fit.SIGNAL) == {}


def test_zero_in_right_half_plane_keeps_its_sign():
    known = dict(SIGNAL, fz=-3.2e9)
    fitted = model_fit.fit_signal(FREQ, model_fit.signal_response(known, FREQ))
    assert fitted["fz"] < 0
    assert close(fitted, known, model_fit.SIGNAL) == {}


def test_pairs_come_back_lower_first():
    swapped = dict(SIGNAL, f1=SIGNAL["f2"], q1=SIGNAL["q2"], f2=SIGNAL["f1"], q2=SIGNAL["q1"])
    fitted = model_fit.fit_signal(FREQ, model_fit.signal_response(swapped, FREQ))
    assert close(fitted, SIGNAL, model_fit.SIGNAL) == {}


def test_pole_and_zero_swapped_do_not_match():
    response = model_fit.signal_response(SIGNAL, FREQ)
    swapped = dict(SIGNAL, fp=SIGNAL["fz"], fz=SIGNAL["fp"])
    with pytest.raises(model_fit.FitError):
        model_fit.check_signal(swapped, FREQ, response)


def test_zero_of_wrong_sign_does_not_match():
    response = model_fit.signal_response(SIGNAL, FREQ)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signal(dict(SIGNAL, fz=-SIGNAL["fz"]), FREQ, response)


def test_pole_of_wrong_sign_is_refused():
    with pytest.raises(model_fit.FitError, match="positive"):
        model_fit.signal_response(dict(SIGNAL, fp=-SIGNAL["fp"]), FREQ)


def test_twice_the_transimpedance_does_not_match():
    response = model_fit.signal_response(SIGNAL, FREQ)
    with pytest.raises(model_fit.FitError):
        model_fit.check_signal(dict(SIGNAL, zt=2 * SIGNAL["zt"]), FREQ, response)


# Noise and supply

def test_known_noise_shape_comes_back():
    fitted = model_fit.fit_noise(FREQ, model_fit.noise_density(NOISE, FREQ))
    assert close(fitted, NOISE, model_fit.NOISE) == {}


def test_noise_rms_of_a_flat_density():
    flat = np.full(FREQ.size, (20e-12) ** 2)
    expected = 20e-12 * math.sqrt(4e9 - 1e6)
    assert model_fit.noise_rms(flat, FREQ) == pytest.approx(expected, rel=1e-3)


def test_known_supply_gain_comes_back():
    fitted = model_fit.fit_supply(FREQ, model_fit.supply_response(SUPPLY, FREQ))
    largest_model, largest_data, worst = model_fit.supply_errors(fitted, FREQ, model_fit.supply_response(SUPPLY, FREQ))
    assert worst < 0.01
    assert largest_model == pytest.approx(largest_data, abs=0.01)
    assert close(fitted, SUPPLY, ("ks", "fsp1")) == {}


def test_supply_gain_of_wrong_sign_does_not_match_in_phase():
    response = model_fit.supply_response(SUPPLY, FREQ)
    flipped = model_fit.supply_response(dict(SUPPLY, ks=-SUPPLY["ks"]), FREQ)
    assert np.max(abs(np.angle(flipped / response, deg=True))) > 90


def test_worst_supply_sample_found_first_or_last():
    quiet = (FREQ, np.full(FREQ.size, 0.01 + 0j))
    loud = (FREQ, np.full(FREQ.size, 0.05 + 0j))
    assert model_bench.worst_sample([loud, quiet, quiet]) == 0
    assert model_bench.worst_sample([quiet, quiet, loud]) == 2


# Missing or garbled responses

@pytest.mark.parametrize("case", ["empty", "nan", "falling", "short_band", "lengths", "zero"])
def test_garbled_response_fails(case):
    freq, response = FREQ.copy(), model_fit.signal_response(SIGNAL, FREQ)
    if case == "empty":
        freq, response = np.array([]), np.array([])
    elif case == "nan":
        response[40] = np.nan
    elif case == "falling":
        freq = freq[::-1]
    elif case == "short_band":
        keep = freq < 5e9
        freq, response = freq[keep], response[keep]
    elif case == "lengths":
        response = response[:-1]
    elif case == "zero":
        response[10] = 0
    with pytest.raises(model_fit.FitError):
        model_fit.fit_signal(freq, response)


def test_missing_parameter_fails():
    partial = {name: value for name, value in SIGNAL.items() if name != "f2"}
    with pytest.raises(model_fit.FitError, match="f2"):
        model_fit.signal_response(partial, FREQ)


def test_negative_noise_density_fails():
    density = model_fit.noise_density(NOISE, FREQ)
    density[50] = -density[50]
    with pytest.raises(model_fit.FitError):
        model_fit.fit_noise(FREQ, density)


# Header for the mismatch samples

HEADER = """* tt
.lib /pdk/models/cornerMOSlv.lib mos_tt
.lib /pdk/models/cornerMOShv.lib mos_tt
.lib /pdk/models/cornerRES.lib res_typ
.lib /pdk/models/cornerCAP.lib cap_typ
.lib /pdk/models/cornerHBT.lib hbt_typ
.lib /pdk/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear
"""


def test_mismatch_header_switches_sections_and_seed():
    text = model_bench.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "hbt_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert "seed=7 " in text and "seed=1 " not in text


def test_mismatch_header_without_seed_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.mismatch_header(HEADER.replace("seed=1 ", ""), 3)
