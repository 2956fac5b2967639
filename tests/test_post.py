"""Bench post-processing tests"""

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
POST = os.path.join(HERE, "..", "scripts", "post.py")
CASES = os.path.join(HERE, "cases")
PERIOD = 781.25e-9


def run_post(bench, folder):
    result = subprocess.run([sys.executable, POST, bench, "--folder", str(folder)],
                            capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stderr


def write_values(path, values):
    with open(path, "w") as handle:
        for name, value in values.items():
            handle.write(f"{name} = {value}\n")


def place_iq(folder, case="iq.txt"):
    shutil.copy(os.path.join(CASES, "quiescent", case), folder / "iq.txt")


def cmr_currents(current):
    return {name: current for name in ("iq_cmr_no1", "iq_cmr_no2", "iq_cmr_po1", "iq_cmr_po2")}


def test_quiescent_names_and_known_currents(tmp_path):
    place_iq(tmp_path)
    code, figures, message = run_post("quiescent", tmp_path)
    assert code == 0, message
    assert figures["iq_cmr_no1_na"] == pytest.approx(44.19393)
    assert figures["iq_cmr_po2_na"] == pytest.approx(44.569448)
    assert figures["iq_core_mp12_na"] == pytest.approx(50.342858)
    assert len(figures) == 8


@pytest.mark.parametrize("case, name", [
    ("iq_low_first.txt", "cmr_no1"),
    ("iq_low_last.txt", "cmr_po2"),
    ("iq_high.txt", "cmr_po1"),
])
def test_quiescent_fails_outside_the_band_in_any_place(tmp_path, case, name):
    place_iq(tmp_path, case)
    code, _, message = run_post("quiescent", tmp_path)
    assert code == 1 and "outside 25 to 100 nA" in message
    assert message.strip().endswith(": " + name)


def test_quiescent_fails_on_a_reversed_drop(tmp_path):
    place_iq(tmp_path, "iq_reversed_drop.txt")
    code, _, message = run_post("quiescent", tmp_path)
    assert code == 1 and "negative CMR branch current: cmr_po1" in message


@pytest.mark.parametrize("case, message", [
    ("iq_missing_po2.txt", "lacks iq_cmr_po2"),
    ("iq_garbled.txt", "cannot parse"),
])
def test_quiescent_fails_on_a_missing_or_garbled_current(tmp_path, case, message):
    place_iq(tmp_path, case)
    code, figures, stderr = run_post("quiescent", tmp_path)
    assert code == 1 and not figures and message in stderr


def test_quiescent_fails_without_its_file(tmp_path):
    assert run_post("quiescent", tmp_path)[0] == 1


FOUR_WINDOWS = {"down_neg": (1150e-6, -10e-9), "down_pos": (1600e-6, 10e-9),
                "up_neg": (700e-6, -10e-9), "up_pos": (250e-6, 10e-9)}


def write_chain(folder, ones_per_window, iq=50e-9, windows=FOUR_WINDOWS):
    """A chain run with a known count of ones in each window."""
    names = sorted(windows)
    opens = [windows[name][0] for name in names]
    ideals = [windows[name][1] for name in names]
    plan = {"vdd": 3.3, "dvdd": 1.8, "cint": 1e-12}
    for name, ideal, t_open in zip(names, ideals, opens):
        plan[name + "_open"] = t_open
        plan[name + "_ideal"] = ideal
    write_values(folder / "plan.txt", plan)
    write_values(folder / "iq.txt", {**cmr_currents(iq),
                                     "@m.xdut.xafe.xcore.xmp1.msky130_fd_pr__pfet_g5v0d10v5[id]": -iq})
    periods = int(1810e-6 / PERIOD)
    edges = (np.arange(periods) + 0.5) * PERIOD
    bits = np.zeros(periods)
    for name, t_open in zip(names, opens):
        first = int(np.searchsorted(edges, t_open))
        bits[first:first + ones_per_window[name]] = 1
    time = np.sort(np.concatenate([edges - 2e-9, edges + 2e-9, edges + PERIOD / 2]))
    clock = np.where(np.isin(time, edges + 2e-9), 1.8, 0.0)
    level = np.interp(time, edges, bits, left=0, right=0)
    level = np.where(level > 0.5, 1.8, 0.0)
    supply_avdd = np.full_like(time, -6e-6)
    supply_dvdd = np.full_like(time, -5e-6)
    cmr = np.full_like(time, 300e-9)
    vint = 0.9 + 0.01 * time / 1e-3
    with open(folder / "chain.txt", "w") as handle:
        handle.write(" time v(clksrc) v(bs) v(xdut.xmod.vint) i(vavdd) i(vdvdd) cmr_out1 cmr_out2\n")
        for row in zip(time, clock, level, vint, supply_avdd, supply_dvdd, cmr, cmr):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def test_chain_known_windows(tmp_path):
    write_chain(tmp_path, {"up_pos": 154, "up_neg": 102, "down_neg": 103, "down_pos": 153})
    code, figures, _ = run_post("chain", tmp_path)
    assert code == 0
    assert figures["reading_up_pos_na"] == pytest.approx(10.15625)
    assert figures["reading_up_neg_na"] == pytest.approx(-10.15625)
    assert figures["reading_down_neg_na"] == pytest.approx(-9.765625)
    assert figures["error_na"] == pytest.approx(0.234375)
    assert figures["power_uw"] == pytest.approx(3.3 * 6 + 1.8 * 5, rel=1e-6)
    assert figures["cmr_up_pos_na"] == pytest.approx(300)
    assert figures["input_up_pos_na"] == pytest.approx(10.15625 - 0.01, abs=1e-4)


def test_chain_single_window_of_a_negative_current(tmp_path):
    write_chain(tmp_path, {"window": 102}, windows={"window": (250e-6, -10e-9)})
    code, figures, _ = run_post("chain", tmp_path)
    assert code == 0
    assert figures["reading_window_na"] == pytest.approx(-10.15625)
    assert figures["error_na"] == pytest.approx(0.15625)
    write_chain(tmp_path, {"window": 154}, windows={"window": (250e-6, -10e-9)})
    assert run_post("chain", tmp_path)[1]["error_na"] == pytest.approx(20.15625)


def test_chain_error_picks_worst_in_either_order(tmp_path):
    write_chain(tmp_path, {"up_pos": 180, "up_neg": 102, "down_neg": 102, "down_pos": 154})
    assert run_post("chain", tmp_path)[1]["error_na"] == pytest.approx(10.3125)
    write_chain(tmp_path, {"up_pos": 154, "up_neg": 102, "down_neg": 102, "down_pos": 180})
    assert run_post("chain", tmp_path)[1]["error_na"] == pytest.approx(10.3125)


def test_chain_fails_on_dead_class_ab_device_or_missing_data(tmp_path):
    write_chain(tmp_path, {"up_pos": 154, "up_neg": 102, "down_neg": 103, "down_pos": 153}, iq=5e-9)
    code, figures, message = run_post("chain", tmp_path)
    assert code == 1 and "error_na" not in figures and "outside 25 to 100 nA" in message
    write_chain(tmp_path, {"up_pos": 154, "up_neg": 102, "down_neg": 103, "down_pos": 153})
    os.remove(tmp_path / "chain.txt")
    assert run_post("chain", tmp_path)[0] == 1


def write_loop(folder, name, gain, pole1, pole2):
    frequency = np.logspace(0, 8, 801)
    s = 2j * np.pi * frequency
    loop = gain / ((1 + s / (2 * np.pi * pole1)) * (1 + s / (2 * np.pi * pole2)))
    ratio = 0.3
    voltage = loop * (1 + ratio) + ratio
    current = loop * (1 + 1 / ratio) + 1 / ratio
    with open(folder / f"loop_{name}.txt", "w") as handle:
        handle.write(" frequency tv_re tv_im ti_re ti_im\n")
        for row in zip(frequency, voltage.real, voltage.imag, current.real, current.imag):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_loop_reports_the_lowest_margin(tmp_path):
    write_loop(tmp_path, "rest", 1000.0, 100.0, 1e7)
    write_loop(tmp_path, "up", 1000.0, 100.0, 1e5)
    code, figures, _ = run_post("loop", tmp_path)
    assert code == 0
    assert figures["margin_rest_deg"] > 85
    assert 45 < figures["phase_margin_deg"] < 60
    os.rename(tmp_path / "loop_up.txt", tmp_path / "loop_a.txt")
    assert 45 < run_post("loop", tmp_path)[1]["phase_margin_deg"] < 60


def test_loop_without_data_fails(tmp_path):
    assert run_post("loop", tmp_path)[0] == 1


def test_noise_worst_case_and_bad_contribution(tmp_path):
    place_iq(tmp_path)
    shutil.copy(os.path.join(CASES, "noise_good.raw.txt"), tmp_path / "noise_rest.raw")
    code, figures, _ = run_post("noise", tmp_path)
    assert code == 0
    assert figures["in_rms_pa"] == pytest.approx(70.7036, rel=1e-3)
    shutil.copy(os.path.join(CASES, "noise_nan.raw.txt"), tmp_path / "noise_up.raw")
    code, figures, message = run_post("noise", tmp_path)
    assert code == 1 and "negative or NaN" in message


def write_rejection(folder, up, down, rest_static=1e-9, rest_square=4e-9, plan=None):
    """A rejection run: 20 kHz DEM square wave at rest, then one level in each window."""
    place_iq(folder)
    if plan is None:
        plan = {"rest_start": 25e-6, "up_open": 475e-6, "up_ideal": 0, "down_open": 925e-6,
                "down_ideal": 0}
    write_values(folder / "plan.txt", plan)
    edges = np.arange(0, 1127e-6, 25e-6)
    time = np.unique(np.concatenate([np.linspace(0, 1126e-6, 2253), edges[1:] - 1e-12,
                                     edges[1:] + 1e-12]))
    phase = np.floor(time / 25e-6 + 1e-9) % 2
    current = np.where(time < 225e-6, rest_static + np.where(phase == 0, rest_square, -rest_square),
                       np.where(time < 700e-6, up, down))
    with open(folder / "rejection.txt", "w") as handle:
        handle.write(" time i(vsense)\n")
        for row in zip(time, current):
            handle.write(f"{row[0]:.12e} {row[1]:.9e}\n")


def test_rejection_rest_is_the_mean_over_dem_periods(tmp_path):
    write_rejection(tmp_path, 1.0e-9, -2.5e-9)
    # an operating-point reading left in the folder must not be used
    write_values(tmp_path / "rest.txt", {"i(vsense)": 5e-9})
    code, figures, _ = run_post("rejection", tmp_path)
    assert code == 0
    assert figures["rest_na"] == pytest.approx(1.0, abs=1e-3)
    write_rejection(tmp_path, 1.0e-9, -2.5e-9, rest_static=-1e-9)
    assert run_post("rejection", tmp_path)[1]["rest_na"] == pytest.approx(-1.0, abs=1e-3)


def test_rejection_keeps_the_sign_of_the_worse_window(tmp_path):
    write_rejection(tmp_path, 1.0e-9, -2.5e-9)
    code, figures, _ = run_post("rejection", tmp_path)
    assert code == 0
    assert figures["window_up_na"] == pytest.approx(1.0)
    assert figures["window_down_na"] == pytest.approx(-2.5)
    assert figures["residual_na"] == pytest.approx(-2.5)
    write_rejection(tmp_path, -2.5e-9, 1.0e-9)
    assert run_post("rejection", tmp_path)[1]["residual_na"] == pytest.approx(-2.5)
    write_rejection(tmp_path, 2.5e-9, -1.0e-9)
    assert run_post("rejection", tmp_path)[1]["residual_na"] == pytest.approx(2.5)
    write_rejection(tmp_path, -1.0e-9, 2.5e-9)
    assert run_post("rejection", tmp_path)[1]["residual_na"] == pytest.approx(2.5)


def test_rejection_fails_without_rest_window_or_data(tmp_path):
    write_rejection(tmp_path, 1.0e-9, -2.5e-9, plan={"up_open": 475e-6, "up_ideal": 0,
                                                       "down_open": 925e-6, "down_ideal": 0})
    code, figures, _ = run_post("rejection", tmp_path)
    assert code == 1 and "residual_na" not in figures
    write_rejection(tmp_path, 1.0e-9, -2.5e-9, plan={"rest_start": 1000e-6, "up_open": 475e-6,
                                                       "up_ideal": 0, "down_open": 925e-6,
                                                       "down_ideal": 0})
    code, _, message = run_post("rejection", tmp_path)
    assert code == 1 and "outside the run" in message
    write_rejection(tmp_path, 1.0e-9, -2.5e-9)
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "rejection.txt")
    assert run_post("rejection", tmp_path)[0] == 1
    os.remove(tmp_path / "rejection.txt")
    assert run_post("rejection", tmp_path)[0] == 1


def pattern_run(head, count, level):
    """`count` periods of bits: `head` periods at `level`, then 5 ones in every 8 (+12.5 nA)."""
    return [level] * head + ([1, 1, 1, 1, 1, 0, 0, 0] * count)[:count - head]


def write_overload(folder, after=(64, 32), peaks=(80e-9, -80e-9), ripples=(1e-3, 1.5e-3),
                   plan="plan.txt", spike=600e-9, glitch=False):
    """An overload run of 580 periods, 20 points each, on the plan in tests/cases/overload.

    +overload over periods 0 to 79, +12.5 nA from 80 to 279 with after[0] ones first, -overload
    from 280 to 379, +12.5 nA from 380 with after[1] zeros first. WE1 carries a 100 kHz sine of
    ripples[0] and ripples[1] in the two recovery spans and 20 mV from two periods into each
    overload.
    """
    shutil.copy(os.path.join(CASES, "overload", plan), folder / "plan.txt")
    place_iq(folder)
    pattern = ([1] * 80 + pattern_run(after[0], 200, 1) + [0] * 100
               + pattern_run(after[1], 200, 0))
    levels = [peaks[0]] * 80 + [12.5e-9] * 200 + [peaks[1]] * 100 + [12.5e-9] * 200
    amplitudes = [0.0] * 80 + [ripples[0]] * 200 + [0.0] * 100 + [ripples[1]] * 200
    # clock high from 0.3 to 0.7 of each period, so that its edges cross at 0.275 and 0.725
    points = 20
    sample = np.arange(len(pattern) * points + 1)
    time = sample * PERIOD / points
    phase = sample % points
    clock = np.where((phase > points // 4) & (phase < 3 * points // 4), 1.8, 0.0)
    index = np.minimum((sample + points // 4) // points, len(pattern) - 1)
    bits = np.array(pattern, dtype=float)[index] * 1.8
    period = np.minimum(sample // points, len(pattern) - 1)
    if glitch:
        # BS low for five samples in mid-period, 200 periods after a one
        bits[200 * points + 2:200 * points + 7] = 0.0

    # WE1 leaves VREF two periods into each overload
    amplitude = np.array(amplitudes)[period]
    overloaded = (amplitude == 0) & (np.array(amplitudes)[np.maximum(period - 2, 0)] == 0)
    vref = np.full_like(time, 1.65)
    we1 = vref + np.where(overloaded, 20e-3, amplitude * np.sin(2 * np.pi * 100e3 * time))
    vint = np.full_like(time, 0.9)
    meter1 = np.array(levels)[period]
    # one sample of a DEM edge's spike
    meter1[150 * points + 10] += spike
    meter2 = np.zeros_like(time)
    with open(folder / "overload.txt", "w") as handle:
        handle.write(" time v(clksrc) v(bs) v(we1) v(vref) v(xdut.xmod.vint) i(vmeter1) i(vmeter2)\n")
        for row in zip(time, clock, bits, we1, vref, vint, meter1, meter2):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


RECOVERY_64 = 64.725 * PERIOD * 1e6
RECOVERY_32 = 32.725 * PERIOD * 1e6


def test_overload_known_drive_recovery_and_ripple(tmp_path):
    write_overload(tmp_path)
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["peak_pos_na"] == pytest.approx(80.0, rel=1e-4)
    assert figures["peak_neg_na"] == pytest.approx(-80.0, rel=1e-4)
    assert figures["drive_na"] == pytest.approx(80.0, rel=1e-4)
    assert figures["held_pos_us"] == pytest.approx(79 * PERIOD * 1e6, rel=1e-6)
    assert figures["held_neg_us"] == pytest.approx(99 * PERIOD * 1e6, rel=1e-6)
    assert figures["recovery_pos_us"] == pytest.approx(RECOVERY_64, rel=1e-3)
    assert figures["recovery_neg_us"] == pytest.approx(RECOVERY_32, rel=1e-3)
    assert figures["recovery_us"] == pytest.approx(RECOVERY_64, rel=1e-3)
    assert figures["final_error_pos_na"] == pytest.approx(0.0, abs=1e-6)
    assert figures["final_error_neg_na"] == pytest.approx(0.0, abs=1e-6)
    assert figures["ripple_pos_mv"] == pytest.approx(2.0, rel=0.01)
    assert figures["ripple_neg_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["bs_glitches"] == 0


def test_overload_counts_a_bitstream_change_in_mid_period(tmp_path):
    write_overload(tmp_path, glitch=True)
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["bs_glitches"] == 2


def test_overload_spike_does_not_count_as_drive(tmp_path):
    write_overload(tmp_path, peaks=(50e-9, -80e-9), spike=2e-6)
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["peak_pos_na"] == pytest.approx(12.5 + 2000 / 20, rel=1e-3)
    write_overload(tmp_path, peaks=(50e-9, -80e-9))
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["peak_pos_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["drive_na"] == pytest.approx(50.0, rel=1e-4)
    assert figures["held_pos_us"] == 0


def test_overload_picks_the_worse_way_in_either_order(tmp_path):
    write_overload(tmp_path, after=(32, 64), peaks=(90e-9, -70e-9), ripples=(1.5e-3, 1e-3))
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["recovery_pos_us"] == pytest.approx(RECOVERY_32, rel=1e-3)
    assert figures["recovery_us"] == pytest.approx(RECOVERY_64, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["drive_na"] == pytest.approx(70.0, rel=1e-4)
    write_overload(tmp_path, after=(64, 32), peaks=(70e-9, -90e-9), ripples=(1e-3, 1.5e-3))
    figures = run_post("overload", tmp_path)[1]
    assert figures["recovery_us"] == pytest.approx(RECOVERY_64, rel=1e-3)
    assert figures["ripple_mv"] == pytest.approx(3.0, rel=0.01)
    assert figures["drive_na"] == pytest.approx(70.0, rel=1e-4)


def test_overload_drive_keeps_the_sign_of_a_missing_way(tmp_path):
    write_overload(tmp_path, peaks=(80e-9, 5e-9))
    code, figures, message = run_post("overload", tmp_path)
    assert code == 0, message
    assert figures["peak_neg_na"] == pytest.approx(5.0, rel=1e-3)
    assert figures["drive_na"] == pytest.approx(-5.0, rel=1e-3)
    assert figures["held_neg_us"] == 0


def test_overload_fails_when_never_recovered(tmp_path):
    write_overload(tmp_path, after=(64, 200))
    code, figures, message = run_post("overload", tmp_path)
    assert code == 1 and "recovery_us" not in figures and "end of the run" in message


@pytest.mark.parametrize("plan, message", [
    ("plan_no_stop_neg.txt", "stop_neg"),
    ("plan_short_span.txt", "shorter than the ripple window"),
    ("plan_past_end.txt", "ends after the run"),
])
def test_overload_fails_on_a_bad_plan(tmp_path, plan, message):
    write_overload(tmp_path, plan=plan)
    code, figures, stderr = run_post("overload", tmp_path)
    assert code == 1 and "recovery_us" not in figures and message in stderr


def test_overload_fails_on_garbled_or_missing_data(tmp_path):
    write_overload(tmp_path)
    with open(tmp_path / "overload.txt", "a") as handle:
        handle.write("1e-3 x 0 0 0 0 0 0\n")
    assert run_post("overload", tmp_path)[0] == 1
    write_overload(tmp_path)
    with open(tmp_path / "overload.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "overload.txt", "w") as handle:
        handle.writelines(" ".join(line.split()[:-1]) + "\n" for line in lines)
    code, _, message = run_post("overload", tmp_path)
    assert code == 1 and "i(vmeter2)" in message
    write_overload(tmp_path)
    place_iq(tmp_path, "iq_high.txt")
    code, figures, message = run_post("overload", tmp_path)
    assert code == 1 and "drive_na" not in figures and "outside 25 to 100 nA" in message


def write_open_electrode(folder, plan="plan_we2.txt"):
    """WE1 with 4 mV and WE2 with 10 mV peak to peak from 40 us, 100 mV off before."""
    shutil.copy(os.path.join(CASES, "open_electrode", plan), folder / "plan.txt")
    place_iq(folder)
    time = np.linspace(0, 150e-6, 3001)
    vref = np.full_like(time, 1.65)
    wave = np.sin(2 * np.pi * 225e3 * time)
    we1 = vref + np.where(time > 40e-6, 2e-3 * wave, 0.1)
    we2 = vref + np.where(time > 40e-6, 5e-3 * wave, -0.1)
    with open(folder / "open_electrode.txt", "w") as handle:
        handle.write(" time v(we1) v(we2) v(vref) v(sum)\n")
        for row in zip(time, we1, we2, vref, vref):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


@pytest.mark.parametrize("plan, ripple", [("plan_we1.txt", 4.0), ("plan_we2.txt", 10.0)])
def test_open_electrode_ripple_of_the_connected_pin(tmp_path, plan, ripple):
    write_open_electrode(tmp_path, plan)
    code, figures, message = run_post("open_electrode", tmp_path)
    assert code == 0, message
    assert figures["ripple_mv"] == pytest.approx(ripple, rel=0.01)
    assert figures["iq_cmr_no1_na"] == pytest.approx(44.19393)


@pytest.mark.parametrize("plan, message", [
    ("plan_we3.txt", "1 or 2 expected"),
    ("plan_no_pin.txt", "connected"),
    ("plan_garbled.txt", "cannot parse"),
    ("plan_late.txt", "too short"),
])
def test_open_electrode_fails_on_a_bad_plan(tmp_path, plan, message):
    write_open_electrode(tmp_path, plan)
    code, figures, stderr = run_post("open_electrode", tmp_path)
    assert code == 1 and "ripple_mv" not in figures and message in stderr


def test_open_electrode_fails_on_missing_data_or_quiescent_current(tmp_path):
    write_open_electrode(tmp_path)
    place_iq(tmp_path, "iq_low_last.txt")
    code, figures, message = run_post("open_electrode", tmp_path)
    assert code == 1 and "ripple_mv" not in figures and "outside 25 to 100 nA" in message
    write_open_electrode(tmp_path)
    os.remove(tmp_path / "iq.txt")
    assert run_post("open_electrode", tmp_path)[0] == 1
    write_open_electrode(tmp_path)
    with open(tmp_path / "open_electrode.txt") as handle:
        lines = handle.readlines()
    with open(tmp_path / "open_electrode.txt", "w") as handle:
        handle.writelines(line.replace("v(we2)", "v(we3)") for line in lines)
    code, _, message = run_post("open_electrode", tmp_path)
    assert code == 1 and "no column v(we2)" in message


def stage_cmr_test(folder, **names):
    """Copy the cmr_test case files into a run folder, each under the name the deck writes."""
    files = {"iq.txt": "iq.txt", "reference.txt": "reference.txt",
             "common_mode.txt": "common_mode.txt"}
    files.update({key + ".txt": value for key, value in names.items()})
    for target, source in files.items():
        if source is not None:
            shutil.copy(os.path.join(CASES, "cmr_test", source), folder / target)


def test_cmr_test_window_less_reference(tmp_path):
    stage_cmr_test(tmp_path)
    code, figures, _ = run_post("cmr_test", tmp_path)
    assert code == 0
    assert figures["reference_na"] == pytest.approx(1.5)
    assert figures["common_mode_na"] == pytest.approx(-21.5)
    assert figures["cm_difference_na"] == pytest.approx(-23.0)
    assert figures["iq_cmr_no3_na"] == pytest.approx(43.998)


def test_cmr_test_subtracts_in_the_right_order(tmp_path):
    stage_cmr_test(tmp_path, reference="common_mode.txt", common_mode="reference.txt")
    assert run_post("cmr_test", tmp_path)[1]["cm_difference_na"] == pytest.approx(23.0)


def test_cmr_test_fails_on_dead_test_branch(tmp_path):
    stage_cmr_test(tmp_path, iq="iq_dead_branch.txt")
    code, figures, message = run_post("cmr_test", tmp_path)
    assert code == 1 and "cm_difference_na" not in figures
    assert "cmr_no3" in message


def test_cmr_test_fails_on_missing_or_garbled_window(tmp_path):
    stage_cmr_test(tmp_path, common_mode=None)
    code, figures, _ = run_post("cmr_test", tmp_path)
    assert code == 1 and "cm_difference_na" not in figures
    stage_cmr_test(tmp_path, common_mode="common_mode_garbled.txt")
    code, figures, message = run_post("cmr_test", tmp_path)
    assert code == 1 and "cm_difference_na" not in figures and "cannot parse" in message
    stage_cmr_test(tmp_path, reference="reference_two_values.txt")
    code, figures, message = run_post("cmr_test", tmp_path)
    assert code == 1 and "one expected" in message


def place_dac(folder, source, sink):
    shutil.copy(os.path.join(CASES, source), folder / "op_source.txt")
    shutil.copy(os.path.join(CASES, sink), folder / "op_sink.txt")


def test_dac_offset_sign_in_either_order(tmp_path):
    place_dac(tmp_path, "dac_source_strong.txt", "dac_sink.txt")
    code, figures, _ = run_post("dac", tmp_path)
    assert code == 0
    assert figures["dac_source_na"] == pytest.approx(50.6)
    assert figures["dac_sink_na"] == pytest.approx(50.2)
    assert figures["dac_offset_na"] == pytest.approx(0.2)
    assert figures["dac_supply_na"] == pytest.approx(152)
    place_dac(tmp_path, "dac_source_weak.txt", "dac_sink.txt")
    code, figures, _ = run_post("dac", tmp_path)
    assert code == 0
    assert figures["dac_offset_na"] == pytest.approx(-0.2)
    assert figures["dac_supply_na"] == pytest.approx(150)


@pytest.mark.parametrize("sink, message", [
    ("dac_sink_unsettled.txt", "no DC solution"),
    ("dac_sink_sum_at_rail.txt", "SUM at"),
    ("dac_sink_wrong_sign.txt", "wrong sign"),
    ("dac_sink_garbled.txt", "cannot parse"),
])
def test_dac_fails_on_a_bad_operating_point(tmp_path, sink, message):
    place_dac(tmp_path, "dac_source_strong.txt", sink)
    code, figures, stderr = run_post("dac", tmp_path)
    assert code == 1 and "dac_offset_na" not in figures and message in stderr


def test_dac_fails_without_a_state(tmp_path):
    place_dac(tmp_path, "dac_source_strong.txt", "dac_sink.txt")
    os.remove(tmp_path / "op_sink.txt")
    code, figures, _ = run_post("dac", tmp_path)
    assert code == 1 and "dac_offset_na" not in figures


def test_dac_full_scale_is_the_mean_of_both_sides(tmp_path):
    place_dac(tmp_path, "dac_source_strong.txt", "dac_sink.txt")
    assert run_post("dac", tmp_path)[1]["full_scale_na"] == pytest.approx(50.4)
    place_dac(tmp_path, "dac_source_weak.txt", "dac_sink.txt")
    assert run_post("dac", tmp_path)[1]["full_scale_na"] == pytest.approx(50.0)


@pytest.mark.parametrize("source, sink", [
    ("dac_source_garbled.txt", "dac_sink.txt"),
    ("dac_source_strong.txt", "dac_sink_garbled.txt"),
    ("dac_source_strong.txt", "dac_sink_wrong_sign.txt"),
])
def test_dac_full_scale_fails_on_a_bad_state(tmp_path, source, sink):
    place_dac(tmp_path, source, sink)
    code, figures, _ = run_post("dac", tmp_path)
    assert code == 1 and "full_scale_na" not in figures


STARTUP_CURRENTS = ("iq_cmr_no1", "iq_cmr_no2", "iq_cmr_po1", "iq_cmr_po2",
                    "iq_core_n11", "iq_core_n12", "iq_core_p11", "iq_core_p12")


def write_startup(folder, settled, final=None, offset=1e-3, sum_peak=None, drop=None):
    """A power-up run on a 1 us grid: each class-AB current at 1.5 uA and each WE pin 0.3 V
    below VREF until its own time in `settled`, then inside its band to the end."""
    plan = {"supplies_up": 119e-6}
    if sum_peak is not None:
        plan["sum_limit"] = 1.98
    write_values(folder / "plan.txt", plan)
    time = np.arange(1201) * 1e-6
    vref = np.full_like(time, 1.65)
    columns = {"time": time, "v(vref)": vref}
    for pin in ("v(we1)", "v(we2)"):
        columns[pin] = np.where(time < settled.get(pin, 0), vref - 0.3, vref + offset)
    for name in STARTUP_CURRENTS:
        # PMOS device probes read negative
        sign = -1 if name.startswith("iq_core_p") else 1
        current = np.where(time < settled.get(name, 0), 1.5e-6, 50e-9)
        if final and name in final:
            current[-1] = final[name]
        columns[name] = sign * current
    if sum_peak is not None:
        columns["v(xdut.sum)"] = np.where(time < 200e-6, sum_peak, 0.9)
    if drop:
        del columns[drop]
    with open(folder / "startup.txt", "w") as handle:
        handle.write(" " + " ".join(columns) + "\n")
        for row in zip(*columns.values()):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_startup_scan_settles_when_the_last_condition_holds(tmp_path):
    write_startup(tmp_path, {"iq_cmr_po1": 419e-6, "v(we1)": 300e-6})
    code, figures, message = run_post("startup_scan", tmp_path)
    assert code == 0, message
    assert figures["settle_us"] == pytest.approx(300.0)
    assert figures["iq_cmr_po1_na"] == pytest.approx(50.0)
    assert figures["iq_core_p12_na"] == pytest.approx(50.0)
    assert len([name for name in figures if name.startswith("iq_")]) == 8


@pytest.mark.parametrize("settled", [
    {"iq_core_p11": 500e-6, "v(we2)": 400e-6},
    {"iq_core_p11": 400e-6, "v(we2)": 500e-6},
])
def test_startup_scan_takes_the_later_condition_in_either_order(tmp_path, settled):
    write_startup(tmp_path, settled)
    code, figures, message = run_post("startup_scan", tmp_path)
    assert code == 0, message
    assert figures["settle_us"] == pytest.approx(381.0)


def test_startup_scan_holds_the_electrodes_within_5_mv(tmp_path):
    write_startup(tmp_path, {"v(we1)": 300e-6}, offset=4.9e-3)
    assert run_post("startup_scan", tmp_path)[1]["settle_us"] == pytest.approx(181.0)
    write_startup(tmp_path, {"v(we1)": 300e-6}, offset=5.1e-3)
    code, figures, message = run_post("startup_scan", tmp_path)
    assert code == 1 and "settle_us" not in figures and "end of the run" in message


@pytest.mark.parametrize("name, value", [("iq_cmr_no2", 20e-9), ("iq_core_n12", 120e-9)])
def test_startup_scan_fails_outside_the_band_at_the_end(tmp_path, name, value):
    write_startup(tmp_path, {"v(we1)": 300e-6}, final={name: value})
    code, figures, message = run_post("startup_scan", tmp_path)
    assert code == 1 and "settle_us" not in figures
    assert figures[name + "_na"] == pytest.approx(value * 1e9)
    assert "outside 25 to 100 nA" in message and message.strip().endswith(name[3:])


def test_startup_scan_fails_on_a_missing_or_garbled_input(tmp_path):
    write_startup(tmp_path, {}, drop="iq_core_n11")
    code, _, message = run_post("startup_scan", tmp_path)
    assert code == 1 and "7 class-AB device currents" in message
    write_startup(tmp_path, {}, drop="v(we2)")
    assert run_post("startup_scan", tmp_path)[0] == 1
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "startup.txt")
    assert run_post("startup_scan", tmp_path)[0] == 1
    write_startup(tmp_path, {})
    os.remove(tmp_path / "plan.txt")
    assert run_post("startup_scan", tmp_path)[0] == 1


def test_startup_checks_sum_before_settling(tmp_path):
    write_startup(tmp_path, {"iq_cmr_no1": 419e-6}, sum_peak=1.5)
    code, figures, message = run_post("startup", tmp_path)
    assert code == 0, message
    assert figures["settle_us"] == pytest.approx(300.0)
    assert figures["sum_peak_v"] == pytest.approx(1.5)
    write_startup(tmp_path, {"iq_cmr_no1": 419e-6}, sum_peak=2.1)
    code, figures, message = run_post("startup", tmp_path)
    assert code == 1 and "settle_us" not in figures and "SUM reached" in message


def test_cmr_powerup_known_extremes_and_settling(tmp_path):
    write_startup(tmp_path, {"iq_cmr_po2": 319e-6, "v(we1)": 250e-6},
                  final={"iq_cmr_no1": 40e-9, "iq_core_p11": 90e-9})
    code, figures, message = run_post("cmr_powerup", tmp_path)
    assert code == 0, message
    assert figures["iq_low_na"] == pytest.approx(40.0)
    assert figures["iq_high_na"] == pytest.approx(90.0)
    assert figures["iq_core_p11_na"] == pytest.approx(90.0)
    assert figures["settle_us"] == pytest.approx(200.0)
    assert len([name for name in figures if name.startswith("iq_")]) == 10


def test_cmr_powerup_reports_the_second_state_without_settling(tmp_path):
    write_startup(tmp_path, {"v(we1)": 300e-6}, final={name: 200e-9 for name in STARTUP_CURRENTS[:4]})
    code, figures, message = run_post("cmr_powerup", tmp_path)
    assert code == 0, message
    assert figures["iq_high_na"] == pytest.approx(200.0)
    assert figures["iq_low_na"] == pytest.approx(50.0)
    assert "settle_us" not in figures


def test_cmr_powerup_fails_on_a_missing_or_garbled_input(tmp_path):
    write_startup(tmp_path, {}, drop="iq_cmr_po1")
    code, figures, message = run_post("cmr_powerup", tmp_path)
    assert code == 1 and "7 class-AB device currents" in message and "iq_high_na" not in figures
    shutil.copy(os.path.join(CASES, "wrdata_garbled.txt"), tmp_path / "startup.txt")
    assert run_post("cmr_powerup", tmp_path)[0] == 1
    write_startup(tmp_path, {}, final={"iq_core_n12": float("nan")})
    assert run_post("cmr_powerup", tmp_path)[0] == 1
    write_startup(tmp_path, {})
    os.remove(tmp_path / "plan.txt")
    assert run_post("cmr_powerup", tmp_path)[0] == 1
