"""Error model tests"""

import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(HERE, ".."))

from model import blocks, decks, errors  # noqa: E402
from model.modulator import PERIOD_S, modulate, reading_na  # noqa: E402

CASES = os.path.join(HERE, "cases", "model")


def ideal_parameters(**changes):
    """A lossless front end and modulator, in the units the block simulations give."""
    values = {"conveyor_gain": 1.0, "offset_na": 0.0, "pump_na": 0.0, "dem_residue_na": 0.0,
              "split_up": 0.0, "split_down": 0.0, "exchange_up": 0.0, "exchange_down": 0.0, "zin_ohm": 2e3, "dac_source_na": 50.0,
              "dac_sink_na": 50.0, "dac_offset_sigma_na": 0.0, "dac_level_sigma_na": 0.0,
              "dac_switch_na": 0.0,
              "sum_conductance_ns": 0.0, "cint_pf": 1.0, "ota_gain": 1e4, "vcm_mod_v": 0.9,
              "swing_low_v": 0.1, "swing_high_v": 1.7}
    values.update(changes)
    parameters = blocks.Parameters()
    for name, value in values.items():
        parameters.set(name, value)
    return parameters


# modulator and SNDR

def test_ideal_first_order_sqnr_at_minus_2_dbfs():
    print("ideal first-order modulator, -2 dBFS, OSR 128")
    count = 2 ** 16
    index = errors.signal_bin(count)
    sine = 50 * 10 ** (-2 / 20) * np.sin(2 * np.pi * index * np.arange(count) / count)
    bits, _ = modulate(sine)
    # textbook 6.02 + 1.76 - 5.17 + 30 log10(128) - 2 = 63.8 dB; a one-bit first-order loop
    # is tonal, so a single record lands within a few dB of it
    assert errors.sndr_db(bits, index) == pytest.approx(63.8, abs=4)


def test_sndr_falls_with_white_noise_of_known_level():
    print("SNDR against 1 nArms of white noise in the band")
    count = 2 ** 16
    frequency = np.logspace(0, 4, 81)
    # 1 nArms over 1 Hz to 10 kHz, so 0.707 nArms in 5 kHz
    density = np.full(frequency.size, 1e-9 / math.sqrt(1e4 - 1))
    parameters = ideal_parameters()
    sndr = errors.model_sndr(parameters, frequency, density, count=count)
    expected = 20 * math.log10(50 * 10 ** (-2 / 20) / math.sqrt(2) / 0.707)
    assert sndr == pytest.approx(expected, abs=1.5)


def test_sndr_sweep_follows_the_level_under_white_noise():
    print("SNDR sweep against 1 nArms of white noise in the band")
    frequency = np.logspace(0, 4, 81)
    density = np.full(frequency.size, 1e-9 / math.sqrt(1e4 - 1))
    sweep = dict(errors.sndr_sweep(ideal_parameters(), frequency, density, levels_dbfs=(-40.0, -20.0)))
    # noise-limited, so 20 dB more signal gives 20 dB more SNDR
    assert sweep[-20.0] - sweep[-40.0] == pytest.approx(20.0, abs=1.5)
    expected = 20 * math.log10(50 * 10 ** (-20 / 20) / math.sqrt(2) / 0.707)
    assert sweep[-20.0] == pytest.approx(expected, abs=1.5)


def test_noise_samples_have_the_density_they_were_given():
    print("seeded noise samples against their density")
    frequency = np.logspace(0, 4, 81)
    density = np.full(frequency.size, 100e-12)
    count = 2 ** 18
    samples = errors.noise_samples_na(frequency, density, count, seed=3)
    # 100 pA per root hertz over 1 Hz to 10 kHz
    assert np.std(samples) == pytest.approx(10.0, rel=0.05)
    louder = errors.noise_samples_na(frequency, 2 * density, count, seed=3)
    assert np.std(louder) == pytest.approx(2 * np.std(samples), rel=1e-9)
    assert np.array_equal(samples, errors.noise_samples_na(frequency, density, count, seed=3))


@pytest.mark.parametrize("density, frequency", [
    (np.array([1e-10, np.nan, 1e-10]), np.array([1.0, 100.0, 1e4])),
    (np.array([1e-10, -1e-10, 1e-10]), np.array([1.0, 100.0, 1e4])),
    (np.array([1e-10, 1e-10]), np.array([1.0, 4e3])),
])
def test_noise_samples_refuse_a_bad_spectrum(density, frequency):
    with pytest.raises(ValueError):
        errors.noise_samples_na(frequency, density, 1024, seed=1)


# DC reading and the window correction

def test_known_dc_input_reads_back():
    print("12.5 nA over 4096 bits")
    bits, _ = modulate(np.full(4096, 12.5))
    assert reading_na(bits) == pytest.approx(12.5, abs=0.05)
    bits, _ = modulate(np.full(4096, -12.5))
    assert reading_na(bits) == pytest.approx(-12.5, abs=0.05)


def test_window_correction_recovers_the_mean_current():
    print("R14 correction of a window of 10.3 nA")
    parameters = ideal_parameters()
    corrected, mean = errors.window_prediction(parameters, 100e-9, 320, 10.3, 1)
    assert mean == pytest.approx(10.3, abs=1e-6)
    assert corrected == pytest.approx(10.3, abs=1e-6)

    # the raw reading of the same window is off by its quantization
    bits, _ = modulate(np.full(320 + 256, 10.3))
    raw = reading_na(bits[320:])
    assert abs(raw - 10.3) > 0.05


def test_window_correction_carries_the_dac_error():
    print("R14 correction with a sink 1 nA strong")
    parameters = ideal_parameters(dac_sink_na=51.0)
    corrected, mean = errors.window_prediction(parameters, 100e-9, 320, 10.0, 1)
    bits, _ = modulate(np.full(320 + 256, 10.0), sink_na=51.0)
    ones = bits[320:].sum()
    # the reading assumes 50 nA a side, so a stronger sink reads low by 1 nA times the share of ones
    assert corrected - mean == pytest.approx(-ones / 256, abs=1e-6)
    assert corrected < mean < 10.01


def test_gain_and_offset_reach_the_window_with_their_signs():
    parameters = ideal_parameters(conveyor_gain=0.98, offset_na=0.5)
    _, mean = errors.window_prediction(parameters, 100e-9, 320, 10.0, 1)
    assert mean == pytest.approx(0.98 * 10 + 0.5, abs=1e-3)
    _, mean = errors.window_prediction(parameters, 100e-9, 320, -10.0, 1)
    assert mean == pytest.approx(-0.98 * 10 + 0.5, abs=1e-3)


def test_charged_double_layers_carry_the_whole_background_at_once():
    print("background at the start, charged and from rest, both ramps")
    times = np.array([0.0, 10e-6, 250e-6])
    charged_up = errors.background_na(times, 1, charged=True)
    assert charged_up == pytest.approx([300.0, 300.0, 300.0], rel=1e-9)
    assert errors.background_na(times, -1, charged=True) == pytest.approx(-charged_up)
    rest = errors.background_na(times, 1)
    assert rest[0] == pytest.approx(0.0, abs=1e-9)
    assert rest[1] == pytest.approx(300.0 * (1 - np.exp(-0.2)), rel=0.01)
    assert rest[2] == pytest.approx(300.0, rel=0.01)


def test_split_reaches_an_early_window_only_when_charged():
    print("a split of 1% on a window opened 65 us after the start")
    parameters = ideal_parameters(split_up=0.01)
    _, charged = errors.window_prediction(parameters, 100e-9, 83, 10.0, 1, charged=True)
    _, rest = errors.window_prediction(parameters, 100e-9, 83, 10.0, 1)
    assert charged == pytest.approx(10.0 + 3.0, abs=1e-3)
    assert rest < charged - 0.01


def test_faradaic_pole_settles_with_rs_cdl():
    parameters = ideal_parameters(zin_ohm=0.0)
    step = np.concatenate([np.zeros(1), np.full(int(200e-6 / PERIOD_S), 10.0)])
    pin = errors.faradaic_pole(step, parameters)
    tau_index = int(round(50e-6 / PERIOD_S))
    assert pin[tau_index] == pytest.approx(10 * (1 - math.exp(-1)), rel=0.02)
    assert pin[-1] == pytest.approx(10 * (1 - math.exp(-4)), rel=0.01)


def test_background_rejection_uses_the_split_of_each_ramp():
    parameters = ideal_parameters(split_up=0.01, split_down=-0.02)
    up = errors.sum_current_na(parameters, np.zeros(4), 300.0)
    down = errors.sum_current_na(parameters, np.zeros(4), -300.0)
    assert up == pytest.approx(3.0)
    assert down == pytest.approx(6.0)


# overload

def test_overload_margin_of_a_known_case():
    print("overload with 30 nA of mismatch and 10 nA of signal")
    margin, full_scale, integrator, mean, _ = errors.overload_margin(ideal_parameters())
    assert mean == pytest.approx(40.0)
    assert full_scale == pytest.approx(20.0)
    assert margin == pytest.approx(20.0)
    assert 0 < integrator < 100


@pytest.mark.parametrize("split_up, split_down, ramp", [(0.02, 0.0, "+1"), (0.0, 0.02, "-1")])
def test_overload_picks_the_worse_ramp_in_either_order(split_up, split_down, ramp):
    # 0.02 of the 315 nA common mode adds 6.3 nA on the named ramp
    parameters = ideal_parameters(split_up=split_up, split_down=split_down)
    margin, _, _, mean, case = errors.overload_margin(parameters)
    assert abs(mean) == pytest.approx(46.3)
    assert margin == pytest.approx(100 * (50 - 46.3) / 50)
    assert case.startswith(f"ramp {ramp}")


def test_overload_counts_the_dac_offset_spread():
    margin = errors.overload_margin(ideal_parameters(dac_offset_sigma_na=1.0))[0]
    assert margin == pytest.approx(100 * (50 - 3 - 40) / 50)


@pytest.mark.parametrize("offset, level", [(0.6, 0.8), (0.8, 0.6)])
def test_overload_counts_the_full_scale_spread(offset, level):
    # 3 sigma of 0.6 and 0.8 nA taken together is 3 nA, in either order
    margin = errors.overload_margin(ideal_parameters(dac_offset_sigma_na=offset,
                                                     dac_level_sigma_na=level))[0]
    assert margin == pytest.approx(100 * (50 - 3 - 40) / 50)


def test_overload_sees_an_integrator_out_of_swing():
    # 10 mV below VCM_MOD is less than one period of 40 nA on 1 pF
    parameters = ideal_parameters(swing_low_v=0.89)
    margin, full_scale, integrator, _, _ = errors.overload_margin(parameters)
    assert integrator < 0 and margin == integrator and full_scale > 0


# missing or garbled parameters and outputs

def test_a_missing_parameter_fails():
    parameters = ideal_parameters()
    del parameters["dac_switch_na"]
    with pytest.raises(blocks.ParameterError, match="dac_switch_na"):
        errors.window_prediction(parameters, 100e-9, 320, 10.0, 1)


def test_a_garbled_parameter_fails():
    with pytest.raises(blocks.ParameterError):
        ideal_parameters(conveyor_gain=float("nan"))
    with pytest.raises(ValueError):
        ideal_parameters(conveyor_gain="1.0 nA")


def test_frontend_points_give_known_parameters():
    print("front end parameters from made-up DC points")
    parameters = blocks.Parameters()
    blocks.read_frontend(os.path.join(CASES, "frontend"), parameters)
    assert parameters["offset_na"] == pytest.approx(1.0)
    assert parameters["dem_residue_na"] == pytest.approx(0.2)
    assert parameters["conveyor_gain"] == pytest.approx(0.98)
    assert parameters["split_up"] == pytest.approx(0.001)
    assert parameters["split_down"] == pytest.approx(-0.002)
    assert parameters["sum_conductance_ns"] == pytest.approx(0.2)


def test_exchange_residue_from_points_of_both_phases():
    print("exchange residue from made-up DC points, unequal on the two ramps")
    parameters = blocks.Parameters()
    blocks.read_frontend(os.path.join(CASES, "frontend_exchange"), parameters)
    assert parameters["split_up"] == pytest.approx(0.001)
    assert parameters["split_down"] == pytest.approx(-0.002)
    assert parameters["exchange_up"] == pytest.approx(0.001)
    assert parameters["exchange_down"] == pytest.approx(0.4 / 300)
    assert parameters["exchange_up"] != pytest.approx(parameters["exchange_down"])


def test_exchange_residue_alternates_and_cancels_over_dem_periods():
    print("an exchange residue of 1% on the up-ramp, over two DEM periods")
    parameters = ideal_parameters(exchange_up=0.01, exchange_down=-0.03)
    up = errors.sum_current_na(parameters, np.zeros(4 * errors.DEM_HALF_PERIODS), 300.0)
    down = errors.sum_current_na(parameters, np.zeros(4 * errors.DEM_HALF_PERIODS), -300.0)
    assert up[0] == pytest.approx(3.0)
    assert up[errors.DEM_HALF_PERIODS] == pytest.approx(-3.0)
    assert down[0] == pytest.approx(9.0)
    assert up.mean() == pytest.approx(0.0, abs=1e-12)
    assert down.mean() == pytest.approx(0.0, abs=1e-12)


def test_frontend_points_garbled_missing_or_one_phase(tmp_path):
    with pytest.raises(blocks.measure.MeasureError, match="cannot parse"):
        blocks.read_frontend(os.path.join(CASES, "garbled"), blocks.Parameters())

    shutil.copytree(os.path.join(CASES, "frontend"), tmp_path / "missing")
    os.remove(tmp_path / "missing" / "dc_down_1.txt")
    with pytest.raises(blocks.measure.MeasureError, match="cannot read"):
        blocks.read_frontend(str(tmp_path / "missing"), blocks.Parameters())

    # DEM left in one phase
    shutil.copytree(os.path.join(CASES, "frontend"), tmp_path / "frozen")
    source = (tmp_path / "frozen" / "dc_rest_0.txt").read_text()
    (tmp_path / "frozen" / "dc_rest_1.txt").write_text(source)
    with pytest.raises(decks.SimulationError, match="DEM phase"):
        blocks.read_frontend(str(tmp_path / "frozen"), blocks.Parameters())


def test_noise_takes_the_worst_point_in_either_order(tmp_path):
    print("worst of three noise spectra")
    good = os.path.join(HERE, "cases", "noise_good.raw.txt")
    text = open(good).read()
    louder = scaled_raw(text, 2.0)
    for loud_case in ("rest", "down"):
        for case in ("rest", "up", "down"):
            (tmp_path / f"noise_{case}.raw").write_text(louder if case == loud_case else text)
        parameters = blocks.Parameters()
        frequency, density = blocks.read_noise(str(tmp_path), parameters)
        quiet = parameters["noise_up_pa"]
        assert parameters["noise_pa"] == pytest.approx(2 * quiet, rel=1e-6)
        assert parameters[f"noise_{loud_case}_pa"] == parameters["noise_pa"]


def scaled_raw(text, factor):
    """An ASCII raw file with every inoise_spectrum value scaled."""
    lines = text.splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [lines[start + index].split()[1] for index in range(count)]
    column = names.index("inoise_spectrum")
    values_at = lines.index("Values:") + 1
    out = lines[:values_at]
    for offset, line in enumerate(lines[values_at:]):
        if offset % count == column:
            line = f"\t{float(line.split()[-1]) * factor:.6e}"
        out.append(line)
    return "\n".join(out) + "\n"


def test_noise_fails_on_a_nan_or_missing_spectrum(tmp_path):
    good = open(os.path.join(HERE, "cases", "noise_good.raw.txt")).read()
    bad = open(os.path.join(HERE, "cases", "noise_nan.raw.txt")).read()
    for case, text in (("rest", good), ("up", bad), ("down", good)):
        (tmp_path / f"noise_{case}.raw").write_text(text)
    with pytest.raises(decks.SimulationError, match="negative or NaN"):
        blocks.read_noise(str(tmp_path), blocks.Parameters())
    os.remove(tmp_path / "noise_up.raw")
    with pytest.raises(blocks.measure.MeasureError):
        blocks.read_noise(str(tmp_path), blocks.Parameters())


def integrator_sweep(low, high, vcm=0.9, gain=5000.0):
    """A made-up DC sweep: full gain between low and high, gain 1 outside."""
    vint = np.linspace(0.0, 1.8, 721)
    slope = np.where((vint >= low) & (vint <= high), 1 / gain, 1.0)
    vsum = vcm + np.cumsum(slope) * (vint[1] - vint[0])
    vsum -= np.interp(vcm, vint, vsum) - vcm
    return vint, vsum


def test_integrator_range_of_a_known_sweep():
    low, high, gain = blocks.integrator_range(*integrator_sweep(0.2, 1.5))
    assert low == pytest.approx(0.2, abs=0.005)
    assert high == pytest.approx(1.5, abs=0.005)
    assert gain == pytest.approx(5000, rel=1e-3)
    # the same sweep run the other way
    vint, vsum = integrator_sweep(0.4, 1.3)
    low, high, _ = blocks.integrator_range(vint[::-1], vsum[::-1])
    assert (low, high) == (pytest.approx(0.4, abs=0.005), pytest.approx(1.3, abs=0.005))


def test_integrator_range_refuses_a_short_or_garbled_sweep():
    vint, vsum = integrator_sweep(0.0, 1.8)
    with pytest.raises(blocks.measure.MeasureError, match="ends"):
        blocks.integrator_range(vint, vsum)
    vint, vsum = integrator_sweep(0.2, 1.5)
    vsum[100] = np.nan
    with pytest.raises(blocks.measure.MeasureError):
        blocks.integrator_range(vint, vsum)
    with pytest.raises(blocks.measure.MeasureError):
        blocks.integrator_range(vint[:5], vsum[:5])


def write_window(folder, first_edge, periods, dvdd=1.8, garble=False):
    """A clock of 1 ns edges from first_edge, as the chain bench writes it."""
    (folder / "plan.txt").write_text(f"window_open = 0.00025\nwindow_ideal = 1e-08\ndvdd = {dvdd}\n")
    rows = ["time v(clksrc)", "0 0"]
    for period in range(periods):
        start = first_edge - 0.5e-9 + period * PERIOD_S
        rows += [f"{start:.12e} 0", f"{start + 1e-9:.12e} {dvdd}",
                 f"{start + PERIOD_S / 2:.12e} {dvdd}", f"{start + PERIOD_S / 2 + 1e-9:.12e} 0"]
    if garble:
        rows[10] = rows[10].replace(" ", " x")
    (folder / "chain.txt").write_text("\n".join(rows) + "\n")


def test_window_timing_of_a_known_clock(tmp_path):
    print("window index from a clock starting at 100 ns")
    write_window(tmp_path, 100.5e-9, 400)
    first, index = blocks.window_timing(str(tmp_path), 250e-6)
    assert first == pytest.approx(100.5e-9, abs=1e-11)
    assert index == math.ceil((250e-6 - 100.5e-9) / PERIOD_S)
    write_window(tmp_path, 400.5e-9, 400)
    first, index = blocks.window_timing(str(tmp_path), 250e-6)
    assert index == math.ceil((250e-6 - 400.5e-9) / PERIOD_S)


def test_window_timing_of_a_short_garbled_or_missing_run(tmp_path):
    write_window(tmp_path, 100.5e-9, 100)
    with pytest.raises(blocks.measure.MeasureError, match="after the window opens"):
        blocks.window_timing(str(tmp_path), 250e-6)
    write_window(tmp_path, 100.5e-9, 400, garble=True)
    with pytest.raises(blocks.measure.MeasureError, match="not numbers"):
        blocks.window_timing(str(tmp_path), 250e-6)
    os.remove(tmp_path / "chain.txt")
    with pytest.raises(blocks.measure.MeasureError, match="cannot read"):
        blocks.window_timing(str(tmp_path), 250e-6)


# decks and logs

def test_bench_split_and_a_missing_element():
    bench = decks.Bench.read("benches/dac.sp")
    assert bench.title.startswith("dac:")
    assert any(line.startswith("xdac ") for line in bench.circuit)
    assert bench.control[0] == "set num_threads=1"
    text = bench.text("/h.spice", "/n.spice")
    assert text.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
    assert os.path.join(decks.ROOT, "benches/lib/ota_fixture.inc") in text
    with pytest.raises(decks.SimulationError, match="0 elements named vnothere"):
        bench.replace("vnothere", "vnothere a 0 0")


def test_mismatch_header_switches_and_seeds(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param MC_MM_SWITCH=0\n.option seed=1 \n.temp 27\n")
    text = decks.mismatch_header(str(header), 7)
    assert ".param MC_MM_SWITCH=1" in text and ".option seed=7" in text
    header.write_text(".temp 27\n")
    with pytest.raises(decks.SimulationError):
        decks.mismatch_header(str(header), 7)


@pytest.mark.parametrize("line", ["Error: no such vector i(vsense)", "Transient op started",
                                  "doAnalyses: TRAN:  Timestep too small"])
def test_log_with_a_failure_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text("Note: Compatibility modes selected: hs a\n" + line + "\n")
    with pytest.raises(decks.SimulationError):
        decks.check_log(str(log), 0)
    log.write_text("Note: Simulation executed from .control section\n")
    decks.check_log(str(log), 0)
    with pytest.raises(decks.SimulationError, match="exit code"):
        decks.check_log(str(log), 1)


# d_cosim paths in the block decks

def test_cosim_include_gets_a_local_copy_and_link(tmp_path):
    print("an included file that names $ROOT is copied with a link to the compiled sequencer")
    source = tmp_path / "lib.spice"
    source.write_text('.model logic d_cosim simulation="ivlng" '
                      'sim_args=["$ROOT/model/modulator.py"]\n')
    folder = tmp_path / "run"
    folder.mkdir()
    deck = decks.localise_cosim(f"title\n.include {source}\n.end\n", str(folder))
    local = folder / "lib.spice"
    assert f".include {local}" in deck
    assert 'sim_args=["./modulator.py"]' in local.read_text()
    assert os.path.realpath(folder / "modulator.py") == os.path.join(ROOT, "model", "modulator.py")


@pytest.mark.parametrize("text", ['sim_args=["$ROOT/build/no_such_file.vvp"]\n',
                                  '* $ROOT outside a d_cosim path\n'])
def test_cosim_include_fails_without_its_file(tmp_path, text):
    source = tmp_path / "lib.spice"
    source.write_text(text)
    with pytest.raises(decks.SimulationError):
        decks.localise_cosim(f".include {source}\n", str(tmp_path))


def test_unopened_cosim_file_voids_a_run(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("$root/build/sequencer/sequencer_cosim.vvp: Unable to open input file.\n")
    with pytest.raises(decks.SimulationError):
        decks.check_log(str(log), 0)


# command benches

@pytest.mark.parametrize("script", ["model/bench.py", "model/agreement.py"])
def test_command_bench_without_its_environment_fails(script):
    print(f"{script} run outside signoff exits non-zero")
    environment = {name: value for name, value in os.environ.items()
                   if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, os.path.join(ROOT, script)], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "not set: SIGNOFF_DIR" in result.stdout


def test_overload_needs_the_dac_spread_that_the_agreement_leaves_out():
    print("the agreement's parameters hold no DAC spread, so the overload margin cannot use them")
    parameters = ideal_parameters()
    del parameters["dac_level_sigma_na"]
    errors.window_prediction(parameters, 100e-9, 320, 10.0, 1)
    with pytest.raises(blocks.ParameterError, match="dac_level_sigma_na"):
        errors.overload_margin(parameters)
