"""Block simulations of the error model"""

import contextlib
import io
import os
import subprocess
import sys

import numpy as np

from model.decks import ROOT, Bench, SimulationError, mismatch_header
from model.modulator import PERIOD_S

sys.path.insert(0, os.path.join(ROOT, "scripts"))
import measure  # noqa: E402
import post  # noqa: E402

BACKGROUND_A = 300e-9
SIGNAL_A = 10e-9
SUPPLY_STEP_V = 0.02
DAC_SAMPLES = 20
SWITCH_PERIODS = 40
SWITCH_SETTLE_PERIODS = 8
CASES = ("rest", "signal", "up", "down", "supply")


class ParameterError(RuntimeError):
    pass


class Parameters(dict):
    """Model parameters that must each come from a simulation."""

    def __getitem__(self, name):
        if name not in self:
            raise ParameterError(f"parameter {name} was not simulated")
        value = dict.__getitem__(self, name)
        if not np.isfinite(value):
            raise ParameterError(f"parameter {name} is {value}")
        return value

    def set(self, name, value):
        value = float(value)
        if not np.isfinite(value):
            raise ParameterError(f"parameter {name} is {value}")
        self[name] = value


def read_values(folder, name):
    return measure.read_values(os.path.join(folder, name))


def guard(folder):
    """Check the quiescent currents of a run and print them under the run's name."""
    buffer = io.StringIO()
    with contextlib.redirect_stdout(buffer):
        post.quiescent(folder)
    for line in buffer.getvalue().splitlines():
        print(f"{os.path.basename(folder)}_{line}", flush=True)


# front end into the OTA fixture, DC points in both DEM phases

def frontend_control(conveyor):
    """Operating points of the front end at rest, with a signal, on both ramps and at a raised DVDD."""
    lines = ["op"] + conveyor.control_lines("* CMR output currents", ">> iq.txt")

    # keep the levels as variables, because vectors stay with the plot of their analysis
    lines += ["let level = v(avdd)", "set vhigh = $&level", "let level = v(dvdd)",
              "set dvdd_nominal = $&level", f"let level = v(dvdd) + {SUPPLY_STEP_V}",
              "set dvdd_raised = $&level"]
    for phase in (0, 1):
        # swap the DEM phases by their pulse sources, which hold their first level at an operating point
        if phase:
            lines += ["alter @vdemsrc[pulse] = [ $vhigh 0 0 1n 1n 24.999u 50u ]",
                      "alter @vdembsrc[pulse] = [ 0 $vhigh 0 1n 1n 24.999u 50u ]"]
        for case in CASES:
            lines += {
                "rest": [],
                "signal": [f"alter iz1 dc = {SIGNAL_A / 2}", f"alter iz2 dc = {SIGNAL_A / 2}"],
                "up": [f"alter ibg1 dc = {BACKGROUND_A}", f"alter ibg2 dc = {BACKGROUND_A}"],
                "down": [f"alter ibg1 dc = {-BACKGROUND_A}", f"alter ibg2 dc = {-BACKGROUND_A}"],
                "supply": ["alter vdvdd dc = $dvdd_raised"],
            }[case]
            lines += ["op", f"print i(vsense) v(sum) v(dem) > dc_{case}_{phase}.txt"]
            lines += ["alter iz1 dc = 0", "alter iz2 dc = 0", "alter ibg1 dc = 0",
                      "alter ibg2 dc = 0", "alter vdvdd dc = $dvdd_nominal"]
    return lines


def pump_control(window_start, window_stop):
    """A transient at rest with DEM running, for the mean SUM current over whole DEM periods."""
    return ["save i(vsense)", f"tran 100n {window_stop + 1e-6}",
            f"meas tran pump_mean avg i(vsense) from={window_start} to={window_stop}",
            "print pump_mean > pump.txt"]


def frontend(runner, parameters):
    conveyor = Bench.read("benches/conveyor.sp")

    # differential impedance at 5 kHz and the quiescent guard, as the conveyor bench runs them
    folder = runner.run("conveyor", conveyor, expect=("iq.txt",))
    guard(folder)
    log = os.path.join(folder, "run.log")
    zin = [line for line in open(log) if line.startswith("zin_kohm = ")]
    if len(zin) != 1:
        raise SimulationError(f"{log} holds {len(zin)} zin_kohm lines")
    parameters.set("zin_ohm", float(zin[0].split("=")[1]) * 1e3)

    # DC points with the background as bench sources into each WE pin
    bench = Bench.read("benches/conveyor.sp").add("ibg1 0 WE1 dc 0", "ibg2 0 WE2 dc 0")
    expect = [f"dc_{case}_{phase}.txt" for case in CASES for phase in (0, 1)]
    folder = runner.run("frontend", bench, frontend_control(conveyor), expect=expect)
    guard(folder)
    read_frontend(folder, parameters)

    # charge pump over two DEM periods, after one to settle
    window_start, window_stop = 50e-6, 150e-6
    folder = runner.run("pump", conveyor, pump_control(window_start, window_stop),
                        expect=("pump.txt",))
    mean = read_values(folder, "pump.txt")["pump_mean"]
    parameters.set("pump_na", mean * 1e9 - parameters["offset_na"])


def read_frontend(folder, parameters):
    """Gain, offset, DEM residue, ramp splits, exchange residue and output conductance from the DC points."""
    currents = {}
    for case in CASES:
        for phase in (0, 1):
            values = read_values(folder, f"dc_{case}_{phase}.txt")
            currents[case, phase] = values["i(vsense)"]
            currents[case, phase, "sum"] = values["v(sum)"]
            currents[case, phase, "dem"] = values["v(dem)"]
    if abs(currents["rest", 0, "dem"] - currents["rest", 1, "dem"]) < 1.0:
        raise SimulationError("the DEM phase did not change between the two sets of points")

    def mean(case):
        return (currents[case, 0] + currents[case, 1]) / 2

    def alternating(case):
        return (currents[case, 0] - currents[case, 1]) / 2

    rest = mean("rest")
    residue = alternating("rest")
    parameters.set("offset_na", rest * 1e9)
    parameters.set("dem_residue_na", residue * 1e9)
    parameters.set("conveyor_gain", (mean("signal") - rest) / SIGNAL_A)
    parameters.set("split_up", (mean("up") - rest) / BACKGROUND_A)
    parameters.set("split_down", (mean("down") - rest) / -BACKGROUND_A)

    # the CMR's branches exchange with the DEM phase, so their split alternates with it
    parameters.set("exchange_up", (alternating("up") - residue) / BACKGROUND_A)
    parameters.set("exchange_down", (alternating("down") - residue) / -BACKGROUND_A)
    moved = (currents["supply", 0, "sum"] + currents["supply", 1, "sum"]
             - currents["rest", 0, "sum"] - currents["rest", 1, "sum"]) / 2
    if abs(moved) < SUPPLY_STEP_V / 10:
        raise SimulationError(f"SUM moved by {moved * 1e3:.3f} mV with DVDD")
    # SUM loads the conveyor, so its current falls as SUM rises
    parameters.set("sum_conductance_ns", -(mean("supply") - rest) / moved * 1e9)


# noise of the continuous-time path

def noise(runner, parameters):
    folder = runner.run("noise", Bench.read("benches/noise.sp"),
                        expect=("iq.txt", "noise_rest.raw", "noise_up.raw", "noise_down.raw"))
    guard(folder)
    return read_noise(folder, parameters)


def read_noise(folder, parameters):
    """Input-referred noise of each operating point; returns the spectrum of the worst."""
    spectra = {}
    for case in ("rest", "up", "down"):
        table = measure.read_raw(os.path.join(folder, f"noise_{case}.raw"))
        for name, density in table.items():
            if name.startswith("onoise") and (np.any(~np.isfinite(density)) or np.any(density < 0)):
                raise SimulationError(f"noise_{case}.raw: {name} is negative or NaN")
        spectra[case] = (measure.column(table, "frequency"), measure.column(table, "inoise_spectrum"))
    totals = {case: measure.integrate_noise(frequency, density, 1.0, 5e3)
              for case, (frequency, density) in spectra.items()}
    for case, total in totals.items():
        parameters.set(f"noise_{case}_pa", total * 1e12)
    worst = max(totals, key=totals.get)
    parameters.set("noise_pa", totals[worst] * 1e12)
    return spectra[worst]


# DAC levels, mismatch and switching

def dac(runner, parameters, samples=DAC_SAMPLES):
    bench = Bench.read("benches/dac.sp")
    folder = runner.run("dac", bench, expect=("op_source.txt", "op_sink.txt"))
    source, _ = post.dac_state(folder, "source", 1)
    sink, _ = post.dac_state(folder, "sink", -1)
    parameters.set("dac_source_na", source * 1e9)
    parameters.set("dac_sink_na", sink * 1e9)

    # mismatch run with fixed seeds
    offsets, levels = [], []
    for seed in range(1, samples + 1):
        name = f"dac_mismatch_{seed:02d}"
        header = os.path.join(runner.folder, f"{name}.header.spice")
        with open(header, "w") as handle:
            handle.write(mismatch_header(runner.header, seed))
        folder = runner.run(name, bench, header=header, expect=("op_source.txt", "op_sink.txt"))
        sample_source, _ = post.dac_state(folder, "source", 1)
        sample_sink, _ = post.dac_state(folder, "sink", -1)
        offsets.append((sample_source - sample_sink) / 2)
        levels.append((sample_source + sample_sink) / 2)
    if samples:
        if samples < 2 or np.ptp(offsets) == 0:
            raise SimulationError("the DAC mismatch samples are too few or all equal")
        parameters.set("dac_offset_sigma_na", np.std(offsets, ddof=1) * 1e9)
        parameters.set("dac_level_sigma_na", np.std(levels, ddof=1) * 1e9)

    # one transition every period, against the mean of the two static levels
    switching = Bench.read("benches/dac.sp")
    high = "{dvdd}"
    switching.replace("vbs", f"vbs bs_drive 0 pulse(0 {high} {PERIOD_S / 2} 1n 1n "
                             f"{PERIOD_S - 2e-9} {2 * PERIOD_S})")
    switching.replace("vbsn", f"vbsn bsn_drive 0 pulse({high} 0 {PERIOD_S / 2} 1n 1n "
                              f"{PERIOD_S - 2e-9} {2 * PERIOD_S})")
    start = (SWITCH_SETTLE_PERIODS + 0.5) * PERIOD_S
    stop = start + (SWITCH_PERIODS - SWITCH_SETTLE_PERIODS) * PERIOD_S
    control = ["save i(vsense)", f"tran 1n {stop + PERIOD_S}",
               f"meas tran toggle_mean avg i(vsense) from={start} to={stop}",
               "print toggle_mean > toggle.txt"]
    folder = runner.run("dac_switching", switching, control, expect=("toggle.txt",))
    toggle = read_values(folder, "toggle.txt")["toggle_mean"]
    static = (source - sink) / 2
    parameters.set("dac_switch_na", (toggle - static) * 1e9)


# integrator swing, gain and capacitance

def integrator(runner, parameters):
    bench = Bench.read("benches/dac.sp").add("isweep 0 SUM dc 0")
    control = ["op", "let cint_value = @c.xfixcint.c1[capacitance]",
               "print cint_value v(vcm_mod) > integrator.txt",
               "dc isweep -1.5u 1.5u 5n", "wrdata sweep.txt v(sum) v(vint)"]
    folder = runner.run("integrator", bench,
                        ["set wr_singlescale", "set wr_vecnames"] + control,
                        expect=("integrator.txt", "sweep.txt"))
    values = read_values(folder, "integrator.txt")
    table = measure.read_table(os.path.join(folder, "sweep.txt"))
    parameters.set("cint_pf", values["cint_value"] * 1e12)
    parameters.set("vcm_mod_v", values["v(vcm_mod)"])
    low, high, gain = integrator_range(measure.column(table, "v(vint)"),
                                       measure.column(table, "v(sum)"))
    parameters.set("swing_low_v", low)
    parameters.set("swing_high_v", high)
    parameters.set("ota_gain", gain)


def integrator_range(vint, vsum, drop=10.0):
    """Output range of the integrator where the OTA gain stays within `drop` of its peak.

    vint and vsum come from a DC sweep of the current into SUM. Returns the lowest and highest
    output voltage of the range and the peak gain.
    """
    order = np.argsort(vint)
    vint, vsum = np.asarray(vint)[order], np.asarray(vsum)[order]
    if vint.size < 10 or np.any(~np.isfinite(vint)) or np.any(~np.isfinite(vsum)):
        raise measure.MeasureError("integrator sweep too short or not finite")
    step = np.diff(vsum)
    with np.errstate(divide="ignore", invalid="ignore"):
        gain = np.abs(np.diff(vint) / step)
    gain[~np.isfinite(gain)] = np.inf
    middle = (vint[:-1] + vint[1:]) / 2
    peak_index = int(np.argmax(np.where(np.isfinite(gain), gain, -1)))
    peak = gain[peak_index]
    if not np.isfinite(peak) or peak <= 1:
        raise measure.MeasureError("the integrator shows no gain")
    good = gain >= peak / drop
    low_index = peak_index
    while low_index > 0 and good[low_index - 1]:
        low_index -= 1
    high_index = peak_index
    while high_index < len(good) - 1 and good[high_index + 1]:
        high_index += 1
    if low_index == 0 or high_index == len(good) - 1:
        raise measure.MeasureError("the sweep does not reach the ends of the integrator's range")
    return float(middle[low_index]), float(middle[high_index]), float(peak)


# transistor window, exactly as the chain bench runs it

def window(runner):
    folder = runner.run("window", Bench.read("benches/chain.sp"),
                        expect=("chain.txt", "plan.txt", "iq.txt"))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "post.py"), "chain",
                             "--folder", folder], capture_output=True, text=True)
    with open(os.path.join(folder, "post.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimulationError(f"chain measure failed: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name.strip()] = float(value)
    plan = read_values(folder, "plan.txt")
    return figures, plan


def window_timing(folder, window_open):
    """First rising clock edge of the window run, and the index of the first one in the window."""
    table = measure.read_table(os.path.join(folder, "chain.txt"))
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clksrc)")
    plan = read_values(folder, "plan.txt")
    edges = measure.crossings(time, clock, plan["dvdd"] / 2, rising=True)
    if edges.size == 0:
        raise measure.MeasureError("no clock edge in the window run")
    inside = np.nonzero(edges >= window_open)[0]
    if inside.size == 0:
        raise measure.MeasureError("no clock edge after the window opens")
    index = int(round((edges[inside[0]] - edges[0]) / PERIOD_S))
    return float(edges[0]), index
