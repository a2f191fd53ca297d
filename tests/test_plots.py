"""Tests of the data behind the datasheet plots."""

import numpy as np
import pytest

from seitia import corners, measure, plots

CONFIG = """kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105

[[spec]]
name = "transimpedance"
figure = "ac.zt_dbohm"
min = 55

[[spec]]
name = "supply_rejection"
figure = "supply.gain_db"
max = -20
samples = 10
"""


def write(path, scale, *vectors):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


@pytest.fixture
def config(tmp_path):
    path = tmp_path / "seitia.toml"
    path.write_text(CONFIG)
    return path


def supply_folder(spec_dir, name, gain_db):
    freq = np.logspace(6, 9, 151)
    write(spec_dir / "supply" / name / "supply.dat", freq, np.full_like(freq, gain_db))


# Folders and limits

def test_folders_follow_the_configuration(config, tmp_path):
    assert plots.expected_folders("ac", config, tmp_path) == ["tt", "ss_hot"]
    samples = plots.expected_folders("supply", config, tmp_path)
    print(f"supply folders: {samples}")
    assert len(samples) == 20
    assert samples[:2] == ["tt_sample_1", "tt_sample_2"]
    assert samples[9] == "tt_sample_10"
    assert samples[10] == "ss_hot_sample_1"


def test_bench_without_spec_row_fails(config, tmp_path):
    with pytest.raises(corners.ConfigError):
        plots.expected_folders("noise", config, tmp_path)


def test_limits_come_from_the_spec_rows(config, tmp_path):
    assert plots.spec_limit("ac.zt_dbohm", config, tmp_path) == ("min", 55.0)
    assert plots.spec_limit("supply.gain_db", config, tmp_path) == ("max", -20.0)
    with pytest.raises(corners.ConfigError):
        plots.spec_limit("noise.in_rms_ua", config, tmp_path)


def test_missing_corner_folder_fails(tmp_path):
    (tmp_path / "ac" / "tt").mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="ss_hot"):
        plots.bench_folders(tmp_path, "ac", ["tt", "ss_hot"])


def test_no_folder_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        plots.bench_folders(tmp_path, "ac", ["tt"])
    (tmp_path / "ac").mkdir()
    with pytest.raises(measure.MeasureError, match="no run folders"):
        plots.bench_folders(tmp_path, "ac", ["tt"])


def test_unconfigured_folder_fails(tmp_path):
    for name in ("tt", "ff_cold_wcs"):
        (tmp_path / "ac" / name).mkdir(parents=True)
    with pytest.raises(measure.MeasureError, match="ff_cold_wcs"):
        plots.bench_folders(tmp_path, "ac", ["tt"])


# Figures of one folder

def test_bandwidth_of_a_single_pole(tmp_path):
    freq = np.logspace(6, np.log10(30e9), 500)
    write(tmp_path / "ac.dat", freq, 20 * np.log10(np.abs(600 / (1 + 1j * freq / 5e9))))
    _, _, bandwidth = plots.transimpedance_curve(tmp_path)
    assert bandwidth == pytest.approx(5e9, rel=0.01)


def test_input_noise_of_a_flat_density(tmp_path):
    freq = np.logspace(6, np.log10(5e9), 300)
    write(tmp_path / "noise.dat", freq, np.full_like(freq, 1e-7))
    np.savetxt(tmp_path / "zt.dat", [[1e8, 500.0]])
    _, density_pa, integrated_ua = plots.input_noise(tmp_path)
    print(f"flat density: {density_pa[0]:.3f} pA/sqrt(Hz), {integrated_ua:.4f} uA")
    assert density_pa == pytest.approx(np.full_like(freq, 200.0), rel=1e-9)
    assert integrated_ua == pytest.approx(200e-12 * np.sqrt(4e9 - 1e6) * 1e6, rel=1e-3)


def test_garbled_noise_file_fails(tmp_path):
    (tmp_path / "noise.dat").write_text("1e6 nan\n2e6 garbled\n")
    np.savetxt(tmp_path / "zt.dat", [[1e8, 500.0]])
    with pytest.raises(measure.MeasureError):
        plots.input_noise(tmp_path)


def test_missing_midband_file_fails(tmp_path):
    freq = np.logspace(6, np.log10(5e9), 300)
    write(tmp_path / "noise.dat", freq, np.full_like(freq, 1e-7))
    with pytest.raises(measure.MeasureError):
        plots.input_noise(tmp_path)


def test_nonpositive_midband_fails(tmp_path):
    freq = np.logspace(6, np.log10(5e9), 300)
    write(tmp_path / "noise.dat", freq, np.full_like(freq, 1e-7))
    np.savetxt(tmp_path / "zt.dat", [[1e8, 0.0]])
    with pytest.raises(measure.MeasureError):
        plots.input_noise(tmp_path)


# Worst supply sample

def test_worst_sample_in_both_orders():
    assert plots.worst_sample({"tt_sample_1": -25.0, "tt_sample_2": -40.0}) == "tt_sample_1"
    assert plots.worst_sample({"tt_sample_1": -40.0, "tt_sample_2": -25.0}) == "tt_sample_2"
    with pytest.raises(measure.MeasureError):
        plots.worst_sample({})


@pytest.mark.parametrize("worst", ["tt_sample_1", "ss_hot_sample_10"])
def test_supply_plot_names_the_worst_sample(config, tmp_path, capsys, worst):
    spec_dir = tmp_path / "spec"
    for name in plots.expected_folders("supply", config, tmp_path):
        supply_folder(spec_dir, name, -24.0 if name == worst else -35.0)
    plots.supply_samples(spec_dir, tmp_path / "supply.png", "test", config)
    assert f"supply worst: {worst}, -24.00 dB" in capsys.readouterr().out
    assert (tmp_path / "supply.png").stat().st_size > 0


def test_supply_plot_with_garbled_sample_fails(config, tmp_path):
    spec_dir = tmp_path / "spec"
    for name in plots.expected_folders("supply", config, tmp_path):
        supply_folder(spec_dir, name, -35.0)
    (spec_dir / "supply" / "ss_hot_sample_4" / "supply.dat").write_text("1e6 -30\n")
    with pytest.raises(measure.MeasureError, match="ss_hot_sample_4"):
        plots.supply_samples(spec_dir, tmp_path / "supply.png", "test", config)
    assert not (tmp_path / "supply.png").exists()


# Command line

def test_cli_on_every_configured_corner(tmp_path):
    freq = np.logspace(6, np.log10(30e9), 300)
    for name in plots.expected_folders("ac"):
        write(tmp_path / "ac" / name / "ac.dat", freq, 20 * np.log10(np.abs(700 / (1 + 1j * freq / 5e9))))
    assert plots.main(["plots", "ac-corners", str(tmp_path), str(tmp_path / "ac.png"), "test"]) == 0
    assert (tmp_path / "ac.png").stat().st_size > 0


def test_cli_with_garbled_corner_fails(tmp_path, capsys):
    freq = np.logspace(6, np.log10(30e9), 300)
    names = plots.expected_folders("ac")
    for name in names:
        write(tmp_path / "ac" / name / "ac.dat", freq, 20 * np.log10(np.abs(700 / (1 + 1j * freq / 5e9))))
    (tmp_path / "ac" / names[-1] / "ac.dat").write_text("garbled\n")
    assert plots.main(["plots", "ac-corners", str(tmp_path), str(tmp_path / "ac.png"), "test"]) == 1
    assert names[-1] in capsys.readouterr().err
    assert not (tmp_path / "ac.png").exists()


def test_cli_without_folders_fails(tmp_path, capsys):
    assert plots.main(["plots", "noise-corners", str(tmp_path), str(tmp_path / "noise.png"), "test"]) == 1
    assert "noise" in capsys.readouterr().err


def test_cli_needs_a_label():
    assert plots.main(["plots", "supply-samples", "spec", "out.png"]) == 2
    assert plots.main(["plots", "nokit", "spec", "out.png", "test"]) == 2


def test_complex_curve_gives_the_magnitude_in_db(tmp_path):
    path = tmp_path / "front_ac.dat"
    path.write_text("1e6 10 1e6 0\n1e7 0 1e7 -100\n")
    freq, db = plots.complex_curve(path)
    assert list(freq) == [1e6, 1e7]
    assert db == pytest.approx([20.0, 40.0])


def test_complex_curve_of_a_garbled_file_fails(tmp_path):
    path = tmp_path / "front_ac.dat"
    path.write_text("1e6 10\n1e7 0\n")
    with pytest.raises(measure.MeasureError):
        plots.complex_curve(path)
