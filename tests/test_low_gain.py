"""Tests of the low-gain split's evaluation (tools/low_gain.py), without ngspice"""

import importlib.util
import math
import pathlib

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("low_gain", ROOT / "tools" / "low_gain.py")
low_gain = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(low_gain)


def test_gate_width_gives_its_share_at_ss_cold():
    # NMOS and PMOS in parallel must give the asked resistance with the per-um figures
    width = low_gain.gate_width_um(50.0, 35e3, 24e3)
    ohm = 1 / (width / 35e3 + width / 24e3)
    print(f"width {width:.1f} um gives {ohm:.2f} ohm")
    assert ohm == pytest.approx(50.0)


def test_largest_linear_interpolates_the_crossing():
    errors = {10e-6: 0.0, 100e-6: 0.4, 1e-3: 1.6}
    reach = low_gain.largest_linear(errors)
    print(f"reach {reach * 1e6:.1f} uA")
    assert reach == pytest.approx(100e-6 + 900e-6 * 0.6 / 1.2)


def test_largest_linear_takes_magnitudes_and_the_last_amplitude():
    assert low_gain.largest_linear({10e-6: 0.0, 1e-3: -0.5, 2e-3: -0.9}) == 2e-3
    assert low_gain.largest_linear({10e-6: 0.0, 1e-3: -2.0}) == pytest.approx(10e-6 + 990e-6 * 0.5)


def test_ideal_form_takes_its_high_gain_from_the_circuit_as_it_is():
    # an open ideal switch is absent, so the ideal form runs low gain alone against the form none
    assert low_gain.modes("ideal") == (1,) and low_gain.high_gain_form("ideal") == "none"
    assert low_gain.modes("switched") == (0, 1) and low_gain.high_gain_form("switched") == "switched"
    assert low_gain.modes("none") == (0,)


def test_parse_printout_reads_one_summary():
    text = "low_gain tt glo=1.0: zt_dbohm=37.5, bw_hz=7.06e+09\nNot a sign-off.\n"
    assert low_gain.parse_printout(text, "low_gain", "tt") == {"zt_dbohm": 37.5, "bw_hz": 7.06e9}


@pytest.mark.parametrize("text", ["Not a sign-off.\n", "low_gain tt glo=1.0: zt_dbohm=nan?\n",
                                  "low_gain tt glo=1.0: a=1\nlow_gain tt glo=1.0: a=2\n"])
def test_parse_printout_refuses_what_it_cannot_read(text):
    with pytest.raises(low_gain.EvaluationError):
        low_gain.parse_printout(text, "low_gain", "tt")


def test_parse_printout_keeps_benches_apart():
    text = "low_gain_drain tt glo=1.0: a=1\nlow_gain tt glo=1.0: a=2\n"
    assert low_gain.parse_printout(text, "low_gain", "tt") == {"a": 2.0}


def test_forms_place_the_split_on_both_chains():
    ideal = "\n".join(low_gain.form_lines("ideal"))
    switched = "\n".join(low_gain.form_lines("switched", {"r1": 200.0, "r2": 1000.0}))
    for node in ("d1m", "d1r", "inp", "inr", "d2m", "d2r"):
        assert f" {node} " in ideal + " " and node in switched
    assert "glo > 0.5" in ideal
    assert switched.count("sg13_lv_nmos") == 3 and switched.count("sg13_lv_pmos") == 3
    assert low_gain.form_lines("none") == ["* no low-gain split"]


def test_deck_writes_every_pulse_and_probes_stage_2_only_on_request():
    plain = low_gain.deck_text()
    drain = low_gain.deck_text(drain=True)
    for amp in low_gain.AMPS_A:
        assert f"wrdata pulse_{low_gain.amp_name(amp)}.dat out d1" in plain
    assert "{1k * (1 + glo)}" in plain and "xm1.nsg13_lv_nmos[ids]" not in plain
    assert "i2_least_1000u_a" in drain


def test_figures_read_the_pulse_files(tmp_path):
    # A linear front end of 100 ohm: every error is zero and every pulse within 1 dB
    time = np.linspace(0, 6e-9, 3001)
    shape = np.exp(-(((time - 2.5e-9) / 0.15e-9) ** 2))
    for amp in low_gain.AMPS_A:
        data = np.column_stack([time, 100 * amp * shape, time, 0.6 - 40 * amp * shape])
        np.savetxt(tmp_path / f"pulse_{low_gain.amp_name(amp)}.dat", data)
    values = {"zt_1mhz_dbohm": 40.0, "zt_10mhz_dbohm": 40.0, "zt_dbohm": 40.0, "zt_max_dbohm": 40.5, "bw_hz": 7e9}
    got = low_gain.figures(values, tmp_path)
    print({k: v for k, v in got.items() if k != "errors"})
    assert max(abs(e) for e in got["errors"].values()) < 0.01
    assert got["reach_a"] == low_gain.AMPS_A[-1]
    assert got["skew_ps"] < 3
    assert got["d1_mv"] == pytest.approx(-40.0, abs=0.1)
    assert got["peaking"] == pytest.approx(0.5)
    assert got["i2_least_ma"] is None


def test_figures_fail_on_a_missing_pulse(tmp_path):
    values = {"zt_1mhz_dbohm": 40.0, "zt_10mhz_dbohm": 40.0, "zt_dbohm": 40.0, "zt_max_dbohm": 40.5, "bw_hz": 7e9}
    with pytest.raises(low_gain.EvaluationError):
        low_gain.figures(values, tmp_path)


def test_switch_widths_give_a_quarter_of_each_resistor():
    widths = low_gain.switch_widths({"nmos_ohm_um": 35e3, "pmos_ohm_um": 24e3})
    for key, ohm in (("r1", low_gain.R1_OHM), ("r2", low_gain.R2_OHM)):
        gate_ohm = 1 / (widths[key] / 35e3 + widths[key] / 24e3)
        assert gate_ohm == pytest.approx(low_gain.SHARE * ohm)


def test_switch_deck_measures_both_devices_at_its_corner():
    corner = low_gain.corners.read_corners()["ss_cold"]
    deck = low_gain.switch_deck(corner)
    assert "sg13_lv_nmos" in deck and "sg13_lv_pmos" in deck and "Vdd vdd 0 {vdd}" in deck
    assert "print nmos_ohm pmos_ohm" in deck and "print off_f" in deck


def test_the_split_is_the_one_the_docs_name():
    text = (ROOT / "doc" / "low-gain.md").read_text()
    assert f"R1 = {low_gain.R1_OHM:g} ohm" in text and f"R2 = {low_gain.R2_OHM:g} ohm" in text
    assert math.isclose(low_gain.SHARE, 0.25)
