"""Measurement tests"""

import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
PERIOD = 781.25e-9


def clocked_stream(pattern, vdd=1.8, points=40):
    """Clock and bitstream with 1 ns edges; bit k is valid around rising edge k."""
    time = np.arange(len(pattern) * points + 1) * PERIOD / points
    phase = (time % PERIOD) / PERIOD
    clock = np.where((phase > 0.25) & (phase < 0.75), vdd, 0.0)
    index = np.minimum((time / PERIOD + 0.25).astype(int), len(pattern) - 1)
    bits = np.array(pattern, dtype=float)[index] * vdd
    return time, clock, bits


def test_count_ones_known_stream():
    pattern = [1, 1, 0, 1] * 64
    time, clock, bits = clocked_stream(pattern)
    ones, edges = measure.count_ones(time, clock, bits, 0.0, 256, 0.9)
    assert ones == 192
    assert len(edges) == 256
    assert edges[0] == pytest.approx(0.25 * PERIOD, rel=0.05)


def test_count_ones_window_offset_and_too_few_edges():
    pattern = [0] * 100 + [1] * 156
    time, clock, bits = clocked_stream(pattern)
    ones, _ = measure.count_ones(time, clock, bits, 100 * PERIOD, 156, 0.9)
    assert ones == 156
    with pytest.raises(measure.MeasureError):
        measure.count_ones(time, clock, bits, 100 * PERIOD, 157, 0.9)


def test_reading_scale_and_sign():
    assert measure.reading(160, 256, 50e-9) == pytest.approx(12.5e-9)
    assert measure.reading(96, 256, 50e-9) == pytest.approx(-12.5e-9)
    assert measure.reading(128, 256, 50e-9) == pytest.approx(0.0)
    with pytest.raises(measure.MeasureError):
        measure.reading(300, 256, 50e-9)


def test_window_mean_of_a_ramp():
    time = np.linspace(0, 1e-3, 1001)
    signal = 2.0 * time / 1e-3 - 0.5
    assert measure.window_mean(time, signal, 0.25e-3, 0.75e-3) == pytest.approx(0.5, abs=1e-9)
    assert measure.window_mean(time, -signal, 0.0, 0.5e-3) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_mean(time, signal, 0.9e-3, 1.1e-3)


def test_worst_abs_keeps_sign_in_both_orders():
    assert measure.worst_abs([0.4, -1.2, 0.9]) == -1.2
    assert measure.worst_abs([0.9, -1.2, 0.4]) == -1.2
    assert measure.worst_abs([-0.3, 2.0]) == 2.0
    assert measure.worst_abs([2.0, -0.3]) == 2.0
    with pytest.raises(measure.MeasureError):
        measure.worst_abs([])


def test_middlebrook_recovers_the_loop_gain():
    for loop in (100.0, 3.0 - 4.0j, -0.5 + 0.2j):
        for ratio in (0.01, 1.0, 50.0):
            voltage = loop * (1 + ratio) + ratio
            current = loop * (1 + 1 / ratio) + 1 / ratio
            assert measure.middlebrook(voltage, current) == pytest.approx(loop)


def two_pole_loop(gain, pole1, pole2):
    frequency = np.logspace(0, 8, 2001)
    s = 2j * np.pi * frequency
    return frequency, gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))


def test_phase_margin_of_a_two_pole_loop():
    frequency, loop = two_pole_loop(1000.0, 100.0, 1e5)
    crossing = 1e5 * 0.786
    expected = 180 - math.degrees(math.atan(crossing / 100.0) + math.atan(crossing / 1e5))
    margins = measure.phase_margins(frequency, loop)
    assert len(margins) == 1
    assert margins[0] == pytest.approx(expected, abs=1.5)
    assert 45 < margins[0] < 60


def test_phase_margin_catches_a_positive_loop_and_no_crossing():
    frequency, loop = two_pole_loop(1000.0, 100.0, 1e7)
    assert measure.phase_margins(frequency, loop)[0] > 85
    assert measure.phase_margins(frequency, -loop)[0] < -85
    with pytest.raises(measure.MeasureError):
        measure.phase_margins(frequency, loop / 1e4)


def test_integrate_white_noise():
    frequency = np.logspace(0, 4, 200)
    density = np.full_like(frequency, 1e-12)
    rms = measure.integrate_noise(frequency, density, 1.0, 5e3)
    assert rms == pytest.approx(1e-12 * math.sqrt(4999.0), rel=1e-3)
    rms_double = measure.integrate_noise(frequency, 2 * density, 1.0, 5e3)
    assert rms_double == pytest.approx(2 * rms, rel=1e-6)


def test_integrate_noise_refuses_bad_input():
    frequency = np.logspace(0, 4, 50)
    density = np.full_like(frequency, 1e-12)
    density[10] = -1e-15
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency, density, 1.0, 5e3)
    density[10] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency, density, 1.0, 5e3)
    with pytest.raises(measure.MeasureError):
        measure.integrate_noise(frequency[:20], np.full(20, 1e-12), 1.0, 5e3)


def test_settle_time():
    time = np.linspace(0, 1e-3, 1001)
    first = time > 0.3e-3
    second = time > 0.6e-3
    assert measure.settle_time(time, [first, second], 0.1e-3) == pytest.approx(0.5e-3, abs=2e-6)
    assert measure.settle_time(time, [second, first], 0.1e-3) == pytest.approx(0.5e-3, abs=2e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(time, [time < 0.9e-3], 0.0)


def test_check_band():
    values = {"a": 50e-9, "b": -30e-9, "c": 120e-9, "d": 10e-9}
    assert measure.check_band(values, 25e-9, 100e-9) == ["c", "d"]
    assert measure.check_band({"d": 10e-9, "a": 50e-9}, 25e-9, 100e-9) == ["d"]
    with pytest.raises(measure.MeasureError):
        measure.check_band({}, 25e-9, 100e-9)


def test_read_table_and_values(tmp_path):
    table = measure.read_table(os.path.join(CASES, "wrdata_good.txt"))
    assert list(table) == ["time", "v(clk)", "v(bs)"]
    assert table["v(bs)"][2] == pytest.approx(1.8)
    values = measure.read_values(os.path.join(CASES, "values_good.txt"))
    assert values["iq_a"] == pytest.approx(5.1e-08)
    for name in ("wrdata_garbled.txt", "wrdata_short.txt", "missing.txt"):
        with pytest.raises(measure.MeasureError):
            measure.read_table(os.path.join(CASES, name))
    with pytest.raises(measure.MeasureError):
        measure.read_values(os.path.join(CASES, "values_garbled.txt"))


def test_read_raw():
    table = measure.read_raw(os.path.join(CASES, "noise_good.raw.txt"))
    assert list(table) == ["frequency", "inoise_spectrum", "onoise.m.xm1"]
    assert table["frequency"][2] == pytest.approx(1e4)
    rms = measure.integrate_noise(table["frequency"], table["inoise_spectrum"], 1.0, 5e3)
    assert rms == pytest.approx(1e-12 * math.sqrt(4999.0), rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(CASES, "noise_truncated.raw.txt"))
    with pytest.raises(measure.MeasureError):
        measure.read_raw(os.path.join(CASES, "wrdata_good.txt"))


def test_peak_to_peak_of_a_sine_and_a_window_outside():
    time = np.linspace(0, 100e-6, 2001)
    signal = 1.65 + 2e-3 * np.sin(2 * np.pi * 50e3 * time)
    assert measure.peak_to_peak(time, signal, 20e-6, 100e-6) == pytest.approx(4e-3, rel=1e-3)
    with pytest.raises(measure.MeasureError):
        measure.peak_to_peak(time, signal, 50e-6, 120e-6)


def test_dac_windows_charge_balance():
    time, clock, bits = clocked_stream([0] + [1] * 64 + [0] * 63)
    vint = 0.9 + 0.04 * time / (64 * PERIOD)
    windows = measure.dac_windows(time, clock, bits, vint, 1e-12, 0.9, 0.0, 64, 64, 50e-9)
    assert len(windows) == 1
    t_start, t_stop, current = windows[0]
    assert t_stop - t_start == pytest.approx(64 * PERIOD, rel=1e-3)
    assert current == pytest.approx(50e-9 - 0.8e-9, rel=1e-3)
    time, clock, bits = clocked_stream([0] * 64 + [0] * 64)
    _, _, current = measure.dac_windows(time, clock, bits, vint, 1e-12, 0.9, 0.0, 64, 64, 50e-9)[0]
    assert current == pytest.approx(-50e-9 - 0.8e-9, rel=1e-3)


def test_dac_windows_refuse_a_short_run_and_no_capacitance():
    time, clock, bits = clocked_stream([1] * 40)
    vint = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.dac_windows(time, clock, bits, vint, 1e-12, 0.9, 0.0, 64, 8, 50e-9)
    time, clock, bits = clocked_stream([1] * 80)
    vint = np.full_like(time, 0.9)
    with pytest.raises(measure.MeasureError):
        measure.dac_windows(time, clock, bits, vint, 0.0, 0.9, 0.0, 64, 8, 50e-9)


def test_recovery_time_in_either_order_and_unrecovered():
    windows = [(10e-6 * index, 10e-6 * index + 50e-6, 0.0) for index in range(5)]
    falling = [5e-9, 2e-9, 1e-9, 0.5e-9, 0.2e-9]
    assert measure.recovery_time(windows, falling, 1.5e-9, 0.0) == pytest.approx(20e-6)
    late = [0.2e-9, 0.5e-9, -3e-9, 1e-9, 0.1e-9]
    assert measure.recovery_time(windows, late, 1.5e-9, 0.0) == pytest.approx(30e-6)
    assert measure.recovery_time(windows, [0.1e-9] * 5, 1.5e-9, 5e-6) == pytest.approx(-5e-6)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(windows, [0.1e-9, 0.1e-9, 0.1e-9, 0.1e-9, 2e-9], 1.5e-9, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.recovery_time(windows, [0.1e-9, 0.1e-9, 0.1e-9, 0.1e-9, float("nan")], 1.5e-9, 0.0)


def test_mid_period_toggles_counts_only_changes_away_from_the_update():
    pattern = [1, 0, 1, 1, 0, 0, 1, 0] * 8
    time, clock, bits = clocked_stream(pattern, points=400)
    assert measure.mid_period_toggles(time, clock, bits, 0.9, 20e-9) == 0
    glitch = (time > 10.2 * PERIOD) & (time < 10.4 * PERIOD)
    bits = np.where(glitch, 1.8 - bits, bits)
    assert measure.mid_period_toggles(time, clock, bits, 0.9, 20e-9) == 2
    with pytest.raises(measure.MeasureError):
        measure.mid_period_toggles(time, np.zeros_like(time), bits, 0.9, 20e-9)
