"""Tests of the bench post-processing on run folders with known waveforms."""

import numpy as np
import pytest

from seitia import benchpost


def write(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def test_ac_figures(tmp_path):
    freq = np.logspace(6, np.log10(30e9), 500)
    zt = 20 * np.log10(np.abs(600 / (1 + 1j * freq / 5e9)))
    write(tmp_path / "ac.dat", freq, zt)
    figures = benchpost.ac(tmp_path)
    assert figures["zt_dbohm"] == pytest.approx(20 * np.log10(600), abs=0.01)
    assert figures["bw_ghz"] == pytest.approx(5.0, rel=0.01)
    assert figures["peaking_db"] == 0.0


def test_extension_ratio_not_inverted(tmp_path):
    freq = np.logspace(6, np.log10(30e9), 500)
    drawn = 20 * np.log10(np.abs(1 / (1 + 1j * freq / 6e9)))
    shorted = 20 * np.log10(np.abs(1 / (1 + 1j * freq / 3e9)))
    write(tmp_path / "ac.dat", freq, drawn, shorted)
    assert benchpost.extension(tmp_path)["bw_ratio"] == pytest.approx(2.0, rel=0.01)


def test_noise_divides_by_midband(tmp_path):
    freq = np.logspace(6, np.log10(5e9), 300)
    write(tmp_path / "noise.dat", freq, np.full_like(freq, 1e-7))
    np.savetxt(tmp_path / "zt.dat", [[1e8, 500.0]])
    expected = 1e-7 * np.sqrt(4e9 - 1e6) / 500.0 * 1e6
    assert benchpost.noise(tmp_path)["in_rms_ua"] == pytest.approx(expected, rel=0.003)


def test_power_takes_the_idle_half(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    current = np.where(time < 1e-6, 40.0, 15.0)
    write(tmp_path / "power.dat", time, current)
    figures = benchpost.power(tmp_path, 1.2)
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)


def pulse_file(path, height, peak_time):
    time = np.linspace(0, 6e-9, 3001)
    out = height * np.exp(-(((time - peak_time) / 0.2e-9) ** 2))
    write(path, time, out)


def test_pulse_worst_error_and_skew_in_both_orders(tmp_path):
    np.savetxt(tmp_path / "zt.dat", [[1e8, 1000.0]])
    time = np.linspace(0, 8e-9, 4001)
    step = np.where(time > 2e-9, 0.01, 0.0)
    write(tmp_path / "step10.dat", time, step)

    pulse_file(tmp_path / "pulse10.dat", 0.01 * 10 ** (0.5 / 20), 2.70e-9)
    pulse_file(tmp_path / "pulse50.dat", 0.05, 2.74e-9)
    first = benchpost.pulse(tmp_path)
    assert first["peak_error_db"] == pytest.approx(0.5, abs=0.01)
    assert first["peak_skew_ps"] == pytest.approx(40.0, abs=1.0)

    pulse_file(tmp_path / "pulse10.dat", 0.01, 2.74e-9)
    pulse_file(tmp_path / "pulse50.dat", 0.05 * 10 ** (-0.8 / 20), 2.70e-9)
    second = benchpost.pulse(tmp_path)
    assert second["peak_error_db"] == pytest.approx(0.8, abs=0.01)
    assert second["peak_skew_ps"] == pytest.approx(40.0, abs=1.0)


def test_cli_without_run_folder_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert benchpost.main(["benchpost", "ac"]) == 2


def test_cli_with_missing_file_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert benchpost.main(["benchpost", "ac"]) == 1
    assert capsys.readouterr().out == ""


def test_cli_unknown_bench_fails():
    assert benchpost.main(["benchpost", "nokit"]) == 2
