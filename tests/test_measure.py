"""Tests of the bench measurements against signals with known answers."""

import numpy as np
import pytest

from seitia import measure


def one_pole(freq, gain, corner):
    return 20 * np.log10(np.abs(gain / (1 + 1j * freq / corner)))


def second_order(freq, gain, natural, damping):
    s = 1j * freq / natural
    return 20 * np.log10(np.abs(gain / (1 + 2 * damping * s + s**2)))


FREQ = np.logspace(6, np.log10(30e9), 800)


def test_bandwidth_of_one_pole():
    db = one_pole(FREQ, 800.0, 5e9)
    assert measure.bandwidth(FREQ, db) == pytest.approx(5e9, rel=0.01)
    assert measure.value_at(FREQ, db, 100e6) == pytest.approx(20 * np.log10(800), abs=0.01)


def test_bandwidth_is_the_first_crossing():
    # a notch at 2 GHz dips below -3 dB before a peak recovers it
    db = one_pole(FREQ, 1.0, 8e9) - 6 * np.exp(-((np.log10(FREQ) - np.log10(2e9)) / 0.02) ** 2)
    assert measure.bandwidth(FREQ, db) < 2.1e9


def test_peaking_of_underdamped_pair():
    # a damping of 0.3 peaks by 1/(2 z sqrt(1 - z^2)), 4.83 dB
    db = second_order(FREQ, 1.0, 5e9, 0.3)
    expected = -20 * np.log10(2 * 0.3 * np.sqrt(1 - 0.3**2))
    assert measure.peaking(FREQ, db) == pytest.approx(expected, abs=0.05)


def test_peaking_is_zero_without_excess():
    assert measure.peaking(FREQ, one_pole(FREQ, 1.0, 5e9)) == 0.0


def test_peaking_needs_the_whole_window():
    short = FREQ[FREQ < 10e9]
    with pytest.raises(measure.MeasureError):
        measure.peaking(short, one_pole(short, 1.0, 5e9))


def test_no_crossing_fails():
    flat = np.zeros_like(FREQ)
    with pytest.raises(measure.MeasureError):
        measure.bandwidth(FREQ, flat)


def test_white_noise_integrates_to_root_bandwidth():
    freq = np.logspace(6, np.log10(5e9), 300)
    density = np.full_like(freq, 1e-9)
    expected = 1e-9 * np.sqrt(4e9 - 1e6)
    assert measure.integrate_noise(freq, density, 1e6, 4e9) == pytest.approx(expected, rel=0.002)


def test_rising_noise_weighs_the_top():
    # a density proportional to f integrates to f^3 / 3
    freq = np.logspace(6, np.log10(5e9), 400)
    density = 1e-18 * freq
    expected = 1e-18 * np.sqrt((4e9**3 - 1e6**3) / 3)
    assert measure.integrate_noise(freq, density, 1e6, 4e9) == pytest.approx(expected, rel=0.005)


def test_noise_band_must_be_covered():
    freq = np.logspace(6, np.log10(3.98e9), 300)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(freq, np.ones_like(freq), 1e6, 4e9)


def test_largest_gain_picks_worst_in_either_order():
    freq = np.logspace(6, 9, 100)
    rising = np.linspace(-50, -30, 100)
    assert measure.largest_gain(freq, rising, 1e6, 1e9) == pytest.approx(-30)
    assert measure.largest_gain(freq, rising[::-1], 1e6, 1e9) == pytest.approx(-30)


def gaussian_pulse(time, centre, height, width=0.3e-9):
    return height * np.exp(-(((time - centre) / width) ** 2))


def test_pulse_peak_height_and_time():
    time = np.linspace(0, 6e-9, 1201)
    signal = 0.05 + gaussian_pulse(time, 2.7123e-9, 0.04)
    height, t_peak = measure.pulse_peak(time, signal, 2e-9, 5e-9)
    assert height == pytest.approx(0.04, rel=0.002)
    assert t_peak == pytest.approx(2.7123e-9, abs=2e-12)


def test_pulse_peak_on_uneven_steps():
    time = np.sort(np.concatenate([np.linspace(0, 6e-9, 300), np.linspace(2.5e-9, 3e-9, 97)]))
    signal = gaussian_pulse(time, 2.81e-9, 0.02)
    _, t_peak = measure.pulse_peak(time, signal, 2e-9, 5e-9)
    assert t_peak == pytest.approx(2.81e-9, abs=3e-12)


def test_negative_pulse_fails():
    time = np.linspace(0, 6e-9, 601)
    with pytest.raises(measure.MeasureError):
        measure.pulse_peak(time, -gaussian_pulse(time, 3e-9, 0.01), 2e-9, 5e-9)


def test_peak_error_sign_and_factor_of_two():
    assert measure.peak_error_db(0.01, 1000.0, 10e-6) == pytest.approx(0.0)
    assert measure.peak_error_db(0.02, 1000.0, 10e-6) == pytest.approx(6.0206, abs=1e-3)
    assert measure.peak_error_db(0.005, 1000.0, 10e-6) == pytest.approx(6.0206, abs=1e-3)


def test_overshoot_of_second_order_step():
    # a damping of 0.5 overshoots by exp(-pi z / sqrt(1 - z^2)), 16.3 %
    from scipy import signal as scipy_signal

    natural = 2 * np.pi * 3e9
    system = scipy_signal.lti([natural**2], [1, 2 * 0.5 * natural, natural**2])
    time = np.linspace(0, 8e-9, 4001)
    _, response = scipy_signal.step(system, T=time)
    shifted = np.interp(time - 2e-9, time, response, left=0.0)
    assert measure.overshoot_pct(time, shifted, 2e-9, 6e-9) == pytest.approx(16.3, abs=0.2)


def test_tail_of_exponential_decay():
    # a top of 40 mV from 2 to 3.1 ns on a 5 mV baseline, then exp(-t / 200 ps): 22.3 % at 300 ps
    time = np.linspace(0, 6e-9, 3001)
    above = np.where(time < 2e-9, 0.0, np.where(time <= 3.1e-9, 0.04, 0.04 * np.exp(-(time - 3.1e-9) / 200e-12)))
    signal = 0.005 + above
    assert measure.tail_pct(time, signal, 2e-9, 3.1e-9, 300e-12) == pytest.approx(22.31, abs=0.05)
    with pytest.raises(measure.MeasureError):
        measure.tail_pct(time, signal, 2e-9, 3.1e-9, 3e-9)


def test_phase_margin_of_two_pole_loop():
    freq = np.logspace(2, 8, 2000)
    s = 1j * freq
    loop = 1e4 / ((1 + s / 100.0) * (1 + s / 1e6))
    margin, unity = measure.phase_margin(freq, 20 * np.log10(np.abs(loop)), np.degrees(np.angle(loop)))
    # unity near 0.786 MHz, where the second pole adds 38.2 degrees
    assert unity == pytest.approx(7.86e5, rel=0.01)
    assert margin == pytest.approx(51.8, abs=0.3)


def test_phase_margin_without_crossing_fails():
    freq = np.logspace(2, 8, 100)
    with pytest.raises(measure.MeasureError):
        measure.phase_margin(freq, np.full(100, 20.0), np.zeros(100))


def test_garbled_wrdata_fails(tmp_path):
    broken = tmp_path / "ac.dat"
    broken.write_text("1e6 57.0\n1e7 not-a-number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(broken, 1)


def test_missing_wrdata_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.dat", 1)


def test_wrong_column_count_fails(tmp_path):
    path = tmp_path / "ac.dat"
    path.write_text("1e6 57.0 1e6 50.0\n1e7 57.0 1e7 50.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, 1)
    scale, values = measure.read_wrdata(path, 2)
    assert values.shape == (2, 2)


def flat_top(time, start, width, height, ripple_phase):
    # a 1 ns top with 0.1 % ripple whose largest sample moves with the phase
    rise = 1 / (1 + np.exp(-(time - start) / 30e-12))
    fall = 1 / (1 + np.exp((time - start - width) / 30e-12))
    ripple = 1 + 1e-3 * np.sin(2 * np.pi * time / 150e-12 + ripple_phase)
    return height * rise * fall * ripple


def test_flat_top_peak_time_is_its_middle_in_both_orders():
    time = np.linspace(0, 6e-9, 3001)
    small = flat_top(time, 2.05e-9, 1e-9, 0.005, 0.0)
    large = flat_top(time, 2.05e-9, 1e-9, 0.025, 2.5)
    _, t_small = measure.pulse_peak(time, small, 2e-9, 5e-9)
    _, t_large = measure.pulse_peak(time, large, 2e-9, 5e-9)
    assert t_small == pytest.approx(2.55e-9, abs=15e-12)
    assert abs(t_large - t_small) < 20e-12
    assert abs(t_small - t_large) < 20e-12


def test_sharp_peak_time_is_the_peak():
    time = np.linspace(0, 6e-9, 3001)
    signal = gaussian_pulse(time, 2.9e-9, 0.01, width=0.15e-9)
    _, t_peak = measure.pulse_peak(time, signal, 2e-9, 5e-9)
    assert t_peak == pytest.approx(2.9e-9, abs=3e-12)


def test_top_reaching_the_window_edge_fails():
    time = np.linspace(0, 6e-9, 3001)
    step = np.where(time > 2.2e-9, 0.01, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.pulse_peak(time, step, 2e-9, 5e-9)
