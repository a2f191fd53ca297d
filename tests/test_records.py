"""Tests of the long records on the behavioural model"""

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from seitia import corners, records
from seitia.records import RecordError

CASES = Path(__file__).parent / "cases" / "records"
STAND_IN = CASES / "stand_in.va"

CONFIG = """kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
{second}
[[spec]]
name = "pulse_amplitude"
figure = "pulse.peak_error_db"
max = 1

[[spec]]
name = "pulse_timing"
figure = "pulse.peak_skew_ps"
max = 50

[[spec]]
name = "supply_rejection"
figure = "supply.gain_db"
max = -20
"""

SECOND = """
[[corner]]
name = "ss_cold_bcs"
process = "ss"
vdd = 1.08
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
"""

# zt, fpole and ksup of the stand-in at each corner
STAND_IN_FIT = {"tt": (562.0, 5e9, 0.03), "ss_cold_bcs": (600.0, 4.5e9, 0.04)}


@pytest.fixture(scope="module")
def stand_in(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stand_in")
    print(f"compiling {STAND_IN.name} with openvaf")
    result = subprocess.run(["openvaf", str(STAND_IN), "-o", str(folder / "stand_in.osdi")],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "stand_in.osdi"


def write_config(folder, both=True):
    path = folder / "records.toml"
    path.write_text(CONFIG.format(second=SECOND if both else ""))
    return path


def write_runs(folder, osdi, found):
    """One stand-in model folder per corner."""
    runs = folder / "runs"
    for name, corner in found.items():
        zt, fpole, ksup = STAND_IN_FIT.get(name, STAND_IN_FIT["tt"])
        place = runs / name
        place.mkdir(parents=True)
        shutil.copy(osdi, place / "seitia_model.osdi")
        (place / "model.lib").write_text(f".model seitia_fit seitia_model zt={zt:g} fpole={fpole:g} "
                                         f"vcm={corner.vdd / 2:g} vin={corner.vdd / 2:g} ksup={ksup:g}\n")
        (place / "fit.json").write_text(json.dumps({"corner": name, "vdd_v": corner.vdd}))
    return runs


def command(kind, runs, folder, config, *extra):
    return [kind, "--runs", str(runs), "--out-md", str(folder / "doc" / f"{kind}.md"),
            "--out-png", str(folder / "doc" / "plots" / f"{kind}.png"), "--label", "stand-in test run",
            "--build", str(folder / "build"), "--config", str(config), *extra]


# Stimulus

def test_train_is_drawn_from_the_fixed_seed():
    train = records.draw_train()
    again = records.draw_train()
    print(f"{train.starts.size} returns over {train.stop * 1e6:.1f} us")
    assert train.starts.size == 2000
    assert np.array_equal(train.starts, again.starts) and np.array_equal(train.amplitudes, again.amplitudes)
    assert not np.array_equal(records.draw_train(seed=records.SEED + 1).amplitudes, train.amplitudes)
    assert 5e-6 <= train.amplitudes.min() and train.amplitudes.max() <= 100e-6
    assert np.mean(train.amplitudes) == pytest.approx(52.5e-6, rel=0.03)
    assert math.isnan(train.spacings[0])
    assert np.allclose(np.diff(train.starts), train.spacings[1:], rtol=0, atol=1e-18)
    assert 5e-9 <= np.nanmin(train.spacings) and np.nanmax(train.spacings) <= 200e-9
    assert np.nanmean(train.spacings) == pytest.approx(102.5e-9, rel=0.03)


def test_pulse_has_its_edges_and_width():
    start, amplitude = 10e-9, 40e-6
    points = np.array(records.pulse_points([start, 30e-9], [amplitude, 5e-6]))
    print("trapezoid corners", points[1:5])

    def at(time):
        return float(np.interp(time, points[:, 0], points[:, 1]))

    assert at(start) == 0 and at(start + 50e-12) == pytest.approx(amplitude / 2)
    assert at(start + 100e-12) == pytest.approx(amplitude)
    assert at(start + 1000e-12) == pytest.approx(amplitude)
    assert at(start + 1050e-12) == pytest.approx(amplitude / 2)
    assert at(start + 1100e-12) == 0
    assert at(30e-9 + 550e-12) == pytest.approx(5e-6)
    assert records.pulse_centre(start) == pytest.approx(start + 550e-12, abs=1e-18)


def test_overlapping_returns_are_refused():
    with pytest.raises(RecordError):
        records.pulse_points([10e-9, 10.5e-9], [10e-6, 10e-6])
    with pytest.raises(RecordError):
        records.pulse_points([10e-9], [10e-6, 20e-6])


def test_aggressor_has_its_swing_phase_and_fundamental():
    period = 1 / records.AGGRESSOR_HZ
    points = np.array(records.aggressor_points(130 * period))
    samples = records.resample(points[:, 0], points[:, 1], 0.0, records.SAMPLE_S, 128 * 320)
    freq, amplitude = records.spectrum(samples, records.SAMPLE_S)
    # a trapezoidal square wave's fundamental is 4 A / pi times sinc of its edge
    x = math.pi * records.AGGRESSOR_EDGE_S / period
    expected = 4 / math.pi * 15e-3 * math.sin(x) / x
    print(f"fundamental {records.amplitude_at(freq, amplitude, 312.5e6) * 1e3:.4f} mV, expected {expected * 1e3:.4f} mV")
    assert samples.max() - samples.min() == pytest.approx(30e-3)
    assert abs(np.mean(samples)) < 1e-9
    assert records.amplitude_at(freq, amplitude, 312.5e6) == pytest.approx(expected, rel=1e-3)
    assert records.amplitude_at(freq, amplitude, 625e6) < 1e-9
    assert np.interp(period, points[:, 0], points[:, 1]) == pytest.approx(0, abs=1e-12)
    assert np.interp(period + 20e-12, points[:, 0], points[:, 1]) > 0
    assert np.interp(1.5 * period + 20e-12, points[:, 0], points[:, 1]) < 0


# Peaks of the returns

def trapezoid(time, centre, top, edge, height):
    half = top / 2
    rise = np.clip((time - (centre - half - edge)) / edge, 0, 1)
    fall = np.clip(((centre + half + edge) - time) / edge, 0, 1)
    return height * np.minimum(rise, fall)


def pole_response(time, start, height, fpole):
    """A single pole's response to the record's trapezoid, as the sum of four delayed ramps."""
    tau = 1 / (2 * math.pi * fpole)
    slope = height / records.EDGE_S
    output = np.zeros_like(time)
    for corner, sign in ((0, 1), (records.EDGE_S, -1), (records.EDGE_S + records.TOP_S, -1),
                         (2 * records.EDGE_S + records.TOP_S, 1)):
        since = np.clip(time - start - corner, 0, None)
        output += sign * slope * (since - tau * (1 - np.exp(-since / tau)))
    return output


def uneven_axis(stop, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 2e-12, int(stop / 1.25e-12) + 2000)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time[time <= stop]


def test_flat_topped_train_is_found_back_exactly():
    starts = np.array([5e-9, 10.3e-9, 16e-9, 22.4e-9])
    heights = np.array([3e-3, 40e-3, 11e-3, 25e-3])
    delays = np.array([30e-12, 42e-12, 8e-12, 55e-12])
    offsets = np.array([0.0, 2e-3, -1e-3, 0.5e-3])
    time = uneven_axis(30e-9)
    signal = np.zeros_like(time)
    for start, height, delay in zip(starts, heights, delays):
        signal += trapezoid(time, records.pulse_centre(start) + delay, 0.8e-9, 150e-12, height)

    # each return sits on a baseline of its own, which steps 2 ns before it starts
    baseline = np.zeros_like(time)
    for start, offset in zip(starts, offsets):
        baseline[time >= start - 2e-9] = offset
    peaks = records.return_peaks(time, signal + baseline, starts)
    found = np.array([peak.height for peak in peaks])
    times = np.array([peak.time for peak in peaks]) - records.pulse_centre(starts)
    print("heights", found, "delays (ps)", times * 1e12)
    assert found == pytest.approx(heights, rel=1e-9)
    assert times == pytest.approx(delays, abs=1e-16)
    assert max(peak.step for peak in peaks) <= 2e-12


def test_sharp_peak_is_refined_by_its_parabola():
    start = 4e-9
    peak_time = records.pulse_centre(start) + 37.3e-12
    time = np.arange(0, 9e-9, 10e-12)
    width = 25e-12
    signal = 6e-3 * np.clip(1 - ((time - peak_time) / width) ** 2, 0, None) - 1e-3
    (peak,) = records.return_peaks(time, signal, [start])
    print(f"height {peak.height * 1e3:.6f} mV at {(peak.time - records.pulse_centre(start)) * 1e12:.4f} ps")
    assert peak.height == pytest.approx(6e-3, rel=1e-9)
    assert peak.time - records.pulse_centre(start) == pytest.approx(37.3e-12, abs=1e-17)
    assert peak.step == pytest.approx(10e-12)


def test_inverted_return_fails():
    time = uneven_axis(10e-9)
    signal = -trapezoid(time, records.pulse_centre(4e-9), 0.8e-9, 150e-12, 5e-3)
    with pytest.raises(RecordError):
        records.return_peaks(time, signal, [4e-9])


def test_record_that_ends_early_or_holds_nan_fails():
    time = uneven_axis(10e-9)
    signal = trapezoid(time, records.pulse_centre(4e-9), 0.8e-9, 150e-12, 5e-3)
    with pytest.raises(RecordError):
        records.return_peaks(time, signal, [4e-9, 8e-9])
    signal[len(signal) // 2] = np.nan
    with pytest.raises(RecordError):
        records.return_peaks(time, signal, [4e-9])


def test_error_has_its_sign_and_size():
    assert records.error_db(2e-3, 100.0, 10e-6) == pytest.approx(20 * math.log10(2))
    assert records.error_db(0.5e-3, 100.0, 10e-6) == pytest.approx(-20 * math.log10(2))
    assert records.ratio_db(10e-3, 1e-3) == pytest.approx(20.0)
    for height, current in ((np.nan, 10e-6), (1e-3, 0.0), (-1e-3, 10e-6)):
        with pytest.raises(RecordError):
            records.error_db(height, 100.0, current)
    with pytest.raises(RecordError):
        records.ratio_db(1e-3, np.nan)


def test_worst_is_found_first_or_last():
    values = [-1.5, 0.2, 1.2, -0.3]
    assert records.worst_index(values) == 0
    assert records.worst_index(values[::-1]) == 3
    assert records.worst_index([0.1, 0.4, -0.9]) == 2
    with pytest.raises(RecordError):
        records.worst_index([0.1, np.nan])


def test_spread_names_its_earliest_and_latest():
    assert records.spread([30.0, 34.5, 29.0, 31.0]) == (pytest.approx(5.5), 2, 1)
    assert records.spread([31.0, 29.0, 34.5, 30.0]) == (pytest.approx(5.5), 1, 2)
    with pytest.raises(RecordError):
        records.spread([])


# Spectrum and the return on the ripple

def test_pure_tone_is_found_at_its_frequency_and_amplitude():
    time = records.SAMPLE_S * np.arange(40960)
    samples = 5e-3 + 370e-6 * np.sin(2 * np.pi * 312.5e6 * time + 0.4) + 30e-6 * np.cos(2 * np.pi * 937.5e6 * time)
    freq, amplitude = records.spectrum(samples, records.SAMPLE_S)
    spur_hz, spur_v = records.largest_spur(freq, amplitude)
    print(f"spur {spur_v * 1e6:.3f} uV at {spur_hz / 1e6:.3f} MHz")
    assert spur_hz == pytest.approx(312.5e6, rel=1e-9)
    assert spur_v == pytest.approx(370e-6, rel=0.01)
    assert records.amplitude_at(freq, amplitude, 937.5e6) == pytest.approx(30e-6, rel=0.01)
    assert amplitude[0] == pytest.approx(5e-3, rel=0.01)
    with pytest.raises(RecordError):
        records.amplitude_at(freq, amplitude, 313e6)


def test_largest_spur_is_found_wherever_it_lies():
    time = records.SAMPLE_S * np.arange(4096)
    low = 20e-6 * np.sin(2 * np.pi * 244.140625e6 * time)
    high = 50e-6 * np.sin(2 * np.pi * 2.44140625e9 * time)
    for samples, expected in ((low + high / 5, 244.140625e6), (low / 5 + high, 2.44140625e9)):
        freq, amplitude = records.spectrum(samples, records.SAMPLE_S)
        assert records.largest_spur(freq, amplitude)[0] == pytest.approx(expected)
    with pytest.raises(RecordError):
        records.spectrum(np.full(64, np.nan), records.SAMPLE_S)


def test_return_is_measured_above_the_ripple():
    period = 3.2e-9
    start = 10 * period
    time = start - 4 * period + records.SAMPLE_S * np.arange(8 * 320)
    ripple = np.where(np.mod(time, period) < period / 2, 0.4e-3, -0.4e-3) + 1e-3
    pulse = trapezoid(time, records.pulse_centre(start), 0.8e-9, 100e-12, 5e-3)
    height, peak_time = records.return_over_ripple(time, ripple + pulse, start, period)
    print(f"return {height * 1e3:.4f} mV at {(peak_time - start) * 1e12:.0f} ps")
    assert height == pytest.approx(5.4e-3, rel=1e-9)
    assert start < peak_time < start + period / 2
    with pytest.raises(RecordError):
        records.return_over_ripple(time, ripple - pulse, start, period)


def test_resample_refuses_a_short_or_garbled_record():
    time = np.linspace(0, 10e-9, 101)
    assert records.resample(time, 2 * time, 1e-9, 1e-9, 5) == pytest.approx(2 * np.arange(1, 6) * 1e-9)
    with pytest.raises(RecordError):
        records.resample(time, time, 5e-9, 1e-9, 10)
    with pytest.raises(RecordError):
        records.resample(time, np.where(time > 5e-9, np.nan, time), 0, 1e-9, 5)


# Files of a run

def test_wrdata_files_are_read_or_refused():
    time, signal = records.read_record(CASES / "record.dat", 5e-9)
    assert time.size == 6 and signal[2] == pytest.approx(2e-3)
    for name in ("record_truncated.dat", "record_short.dat", "record_nan.dat", "missing.dat"):
        print(f"reading {name}")
        with pytest.raises(RecordError):
            records.read_record(CASES / name, 5e-9)


def test_model_card_is_read_or_refused(tmp_path):
    path = tmp_path / "model.lib"
    path.write_text("* fit\n.model seitia_fit seitia_model zt=562 fpole=5g\n+ ksup = 0.03\n")
    assert records.model_card(path) == {"zt": 562.0, "fpole": 5e9, "ksup": 0.03}
    for text in (".model seitia_fit other zt=562\n", ".model seitia_fit seitia_model zt=nan\n",
                 ".model seitia_fit seitia_model zt\n", ".model seitia_fit seitia_model\n",
                 ".model seitia_fit seitia_model zt=1\n.model seitia_fit seitia_model zt=2\n", ""):
        path.write_text(text)
        with pytest.raises(RecordError):
            records.model_card(path)


def test_every_configured_corner_needs_its_folder(tmp_path, stand_in):
    found = corners.read_corners()
    runs = write_runs(tmp_path, stand_in, found)
    models = records.model_folders(runs)
    assert [model.corner.name for model in models] == list(found)
    assert [model.corner.vdd for model in models] == [corner.vdd for corner in found.values()]

    shutil.rmtree(runs / "ss_cold_bcs")
    with pytest.raises(RecordError, match="ss_cold_bcs"):
        records.model_folders(runs)


def test_folder_with_a_missing_or_wrong_file_fails(tmp_path, stand_in):
    config = write_config(tmp_path, both=False)
    runs = write_runs(tmp_path, stand_in, corners.read_corners(config))
    fit = runs / "tt" / "fit.json"
    for text in ('{"corner": "ss_hot", "vdd_v": 1.2}', '{"corner": "tt", "vdd_v": 1.08}', '{"corner": "tt"',
                 '{"corner": "tt", "vdd_v": "1.2"}'):
        fit.write_text(text)
        with pytest.raises(RecordError):
            records.model_folders(runs, config)
    fit.write_text('{"corner": "tt", "vdd_v": 1.2}')
    (runs / "tt" / "seitia_model.osdi").unlink()
    with pytest.raises(RecordError, match="seitia_model.osdi"):
        records.model_folders(runs, config)


def test_decks_load_the_model_first():
    model = records.ModelFolder(corners.read_corners()["ss_cold"], Path("/m"), Path("/m/seitia_model.osdi"),
                                Path("/m/model.lib"), {})
    for deck in (records.train_deck(model, records.draw_train(3)), records.aggressor_deck(model)):
        lines = deck.splitlines()
        control = lines.index(".control")
        assert lines[control + 1] == "pre_osdi /m/seitia_model.osdi"
        assert "set num_threads=1" in lines and ".include /m/model.lib" in lines
        assert "N1 inp outp outn vdd 0 seitia_fit" in lines and ".save v(outp) v(outn)" in lines
    assert "Vdd vdd 0 dc 1.08" in records.train_deck(model, records.draw_train(3))
    assert "Vdc vdc 0 dc 1.08" in records.aggressor_deck(model)


# Pages

def fake_model(name="tt"):
    corner = corners.read_corners()[name]
    return records.ModelFolder(corner, Path("/m") / name, Path("/m/seitia_model.osdi"), Path("/m/model.lib"), {})


def test_train_page_lists_every_miss():
    train = records.draw_train(4)
    peaks = [records.Peak(1e-3, 0.0, 2e-12)] * 4
    errors = np.array([0.2, -1.4, 0.3, 1.1])
    delays = np.array([30e-12, 31e-12, 95e-12, 32e-12])
    result = records.TrainResult(fake_model(), 562.0, peaks, errors, delays, 100, 1.0, Path("/b/tt/pulse-train"))
    page = records.train_page([result], train, "test label", "python3 -m seitia.records pulse-train", (1, 50),
                              "plots/x.png", "/b")
    print(page[page.index("## Misses"):page.index("## tt")])
    misses = page.split("## tt")[0]
    assert "At tt, the peak error of return 2 (" in misses and "before) is -1.40 dB" in misses
    assert "At tt, the peak error of return 4 (" in misses and "before) is +1.10 dB" in misses
    assert "return 1 (" not in misses and "return 3 (" not in misses
    assert "the delay spread is 65.00 ps" in page
    assert "| Largest peak error magnitude | 1.400 dB | return 2 (" in page

    result.errors_db = errors[::-1].copy()
    result.delays = np.full(4, 30e-12)
    page = records.train_page([result], train, "test label", "cmd", (1, 50), "plots/x.png", "/b")
    assert "| Largest peak error magnitude | 1.400 dB | return 3 (" in page
    assert "delay spread is" not in page


def test_aggressor_page_lists_every_miss():
    def result(name, halves, gain, spur=500e-6):
        return records.AggressorResult(fake_model(name), np.zeros(4), np.zeros(4), 312.5e6, spur, spur, gain,
                                       halves, 6e-3, 400e-12, (np.zeros(2), np.zeros(2)), 100, 1.0)
    page = records.aggressor_page([result("tt", 0.1, -30.0), result("ss_hot", 2.5, -15.0),
                                   result("ff_cold", 0.0, None, 0.0)], "test label", "cmd", -20, "plots/x.png", "/b")
    print(page[page.index("## Misses"):page.index("## tt")])
    assert "At ss_hot, the window has not settled" in page and "At ss_hot, the supply gain is -15.00 dB" in page
    assert "At tt," not in page and "At ff_cold," not in page
    assert "| Return peak over the largest spur | 21.58 dB |" in page

    # a model without supply gain leaves no spur
    corner = page[page.index("## ff_cold"):]
    assert "| Largest spur | none above 1 nV |" in corner and "no spur to compare" in corner


# Records on the stand-in

def test_pulse_train_on_the_stand_in(tmp_path, stand_in):
    config = write_config(tmp_path)
    runs = write_runs(tmp_path, stand_in, corners.read_corners(config))
    print("running a train of 4 returns at two corners")
    assert records.main(command("pulse-train", runs, tmp_path, config, "--returns", "4")) == 0

    page = (tmp_path / "doc" / "pulse-train.md").read_text()
    assert "stand-in test run" in page and str(records.SEED) in page
    assert "## tt" in page and "## ss_cold_bcs" in page and "](plots/pulse-train.png)" in page
    assert (tmp_path / "doc" / "plots" / "pulse-train.png").stat().st_size > 10000
    train = records.draw_train(4)
    for name, (zt, fpole, _) in STAND_IN_FIT.items():
        # a single pole gives zt / |1 + j f / fpole| at 100 MHz, and its own delay on every return
        midband = zt / math.hypot(1, 100e6 / fpole)
        expected = []
        for start, current in zip(train.starts, train.amplitudes):
            time = start + np.arange(-0.1e-9, 3.1e-9, 0.1e-12)
            expected.append(records.return_peak(time, pole_response(time, start, zt * current, fpole), start, start + 3e-9))
        table = np.loadtxt(tmp_path / "build" / name / "pulse-train" / "returns.csv", delimiter=",", skiprows=1, ndmin=2)
        print(f"{name}: errors {table[:, 4]} dB, delays {table[:, 5] * 1e12} ps, "
              f"expected {[round((peak.time - records.pulse_centre(start)) * 1e12, 3) for peak, start in zip(expected, train.starts)]} ps")
        assert f"{20 * math.log10(midband):.2f} dBOhm" in page
        assert table[:, 3] == pytest.approx([peak.height for peak in expected], rel=1e-5)
        assert table[:, 4] == pytest.approx(20 * np.log10([peak.height / (midband * current) for peak, current
                                                           in zip(expected, train.amplitudes)]), abs=1e-4)
        assert table[:, 5] == pytest.approx([peak.time for peak in expected] - records.pulse_centre(train.starts),
                                            abs=0.2e-12)


def test_aggressor_on_the_stand_in(tmp_path, stand_in):
    config = write_config(tmp_path, both=False)
    runs = write_runs(tmp_path, stand_in, corners.read_corners(config))
    print("running the supply aggressor at tt")
    assert records.main(command("aggressor", runs, tmp_path, config)) == 0

    zt, fpole, ksup = STAND_IN_FIT["tt"]
    x = math.pi * records.AGGRESSOR_EDGE_S * records.AGGRESSOR_HZ
    spur = ksup * 4 / math.pi * 15e-3 * math.sin(x) / x / math.hypot(1, records.AGGRESSOR_HZ / fpole)
    page = (tmp_path / "doc" / "aggressor.md").read_text()
    print(f"expected spur {spur * 1e6:.2f} uV")
    assert f"{spur * 1e6:.1f}" in page and "at 312.50 MHz" in page
    assert f"{20 * math.log10(ksup / math.hypot(1, records.AGGRESSOR_HZ / fpole)):.2f} dB" in page
    assert "Every corner settled" in page


def test_missing_corner_fails_the_command(tmp_path, stand_in):
    config = write_config(tmp_path)
    runs = write_runs(tmp_path, stand_in, corners.read_corners(config))
    shutil.rmtree(runs / "tt")
    assert records.main(command("pulse-train", runs, tmp_path, config, "--returns", "2")) == 1
    assert not (tmp_path / "doc" / "pulse-train.md").exists()


def test_failed_simulation_fails_the_command(tmp_path, stand_in):
    config = write_config(tmp_path, both=False)
    runs = write_runs(tmp_path, stand_in, corners.read_corners(config))
    (runs / "tt" / "seitia_model.osdi").write_bytes(b"not a shared library")
    print("running on a garbled model")
    assert records.main(command("aggressor", runs, tmp_path, config)) == 1
    assert not (tmp_path / "doc" / "aggressor.md").exists()
