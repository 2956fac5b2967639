"""Bench figures from the files a deck wrote"""

import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

QUIESCENT_LOW = 25e-9
QUIESCENT_HIGH = 100e-9
FULL_SCALE = 50e-9
PERIOD = 781.25e-9
WINDOW_BITS = 256
DEM_BITS = 64
GLITCH_GUARD = 50e-9
RECOVERY_LIMIT = 1.5e-9
OVERLOAD_LEVEL = 1.2 * FULL_SCALE
RIPPLE_SPAN = 100e-6
REJECTION_WINDOW = 200e-6
REST_WINDOW = 200e-6
KCL_TOLERANCE = 1e-3
SUM_TOLERANCE = 20e-3
CMR_CURRENTS = ("iq_cmr_no1", "iq_cmr_no2", "iq_cmr_po1", "iq_cmr_po2")


def say(name, value):
    print(f"{name} = {value:.8g}")


def quiescent(folder, required=True):
    """Check the operating-point currents of the class-AB devices."""
    path = os.path.join(folder, "iq.txt")
    if not required and not os.path.exists(path):
        return
    values = measure.read_values(path)
    missing = [name for name in CMR_CURRENTS if name not in values]
    if missing:
        raise measure.MeasureError(f"{path} lacks " + ", ".join(missing))
    for name, value in values.items():
        say("iq_" + short_name(name) + "_na", abs(value) * 1e9)

    # CMR branch currents are read from resistor drops, so a negative one is a reversed drop
    reversed_drops = [name for name in values if name.startswith("iq_cmr_") and values[name] < 0]
    if reversed_drops:
        raise measure.MeasureError("negative CMR branch current: "
                                   + ", ".join(short_name(name) for name in reversed_drops))
    outside = measure.check_band(values, QUIESCENT_LOW, QUIESCENT_HIGH)
    if outside:
        raise measure.MeasureError("quiescent current outside 25 to 100 nA: "
                                   + ", ".join(short_name(name) for name in outside))


def short_name(probe):
    """cmr_no1 from iq_cmr_no1, core_mn11 from @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet...[id]"""
    if not probe.startswith("@"):
        return probe.removeprefix("iq_")
    parts = probe.strip("@").split("[")[0].split(".")
    parts = [part for part in parts if part not in ("m", "xdut", "xafe")
             and not part.startswith("msky130")]
    return "_".join(part[1:] if part.startswith("x") else part for part in parts)


def plan_windows(folder):
    values = measure.read_values(os.path.join(folder, "plan.txt"))
    names = sorted({key.rsplit("_", 1)[0] for key in values if key.endswith("_open")})
    if not names:
        raise measure.MeasureError("plan.txt names no window")
    return [(name, values[name + "_open"], values[name + "_ideal"]) for name in names], values


def windowed_run(folder, name):
    """Quiescent check, window plan and waveforms of a run with timed windows."""
    quiescent(folder)
    windows, plan = plan_windows(folder)
    table = measure.read_table(os.path.join(folder, name))
    return windows, plan, table, measure.column(table, "time")


def chain(folder):
    windows, plan, table, time = windowed_run(folder, "chain.txt")
    clock = measure.column(table, "v(clksrc)")
    bits = measure.column(table, "v(bs)")
    threshold = plan["dvdd"] / 2

    supply = -(plan["vdd"] * measure.column(table, "i(vavdd)")
               + plan["dvdd"] * measure.column(table, "i(vdvdd)"))
    errors = []
    powers = []
    for name, t_open, ideal in windows:
        ones, edges = measure.count_ones(time, clock, bits, t_open, WINDOW_BITS, threshold)
        value = measure.reading(ones, WINDOW_BITS, FULL_SCALE)
        errors.append(value - ideal)
        say(f"reading_{name}_na", value * 1e9)
        t_stop = edges[-1] + PERIOD / 2
        powers.append(measure.window_mean(time, supply, t_open, t_stop))
        cmr = [measure.window_mean(time, measure.column(table, column_name), t_open, t_stop)
               for column_name in ("cmr_out1", "cmr_out2")]
        say(f"cmr_{name}_na", 1e9 * (cmr[0] + cmr[1]) / 2)

        # conveyor output by charge balance, free of the window's quantization
        vint = measure.column(table, "v(xdut.xmod.vint)")
        _, _, current = measure.dac_windows(time, clock, bits, vint, plan["cint"], threshold,
                                            edges[0] - PERIOD, WINDOW_BITS, WINDOW_BITS,
                                            FULL_SCALE)[0]
        say(f"input_{name}_na", current * 1e9)

    say("bs_glitches", measure.mid_period_toggles(time, clock, bits, threshold, GLITCH_GUARD))
    say("error_na", abs(measure.worst_abs(errors)) * 1e9)
    say("power_uw", float(np.mean(powers)) * 1e6)


def rejection(folder):
    windows, plan, table, time = windowed_run(folder, "rejection.txt")
    current = measure.column(table, "i(vsense)")

    # rest mean over whole DEM periods, never from the operating point
    rest_start = plan["rest_start"]
    say("rest_na", measure.window_mean(time, current, rest_start, rest_start + REST_WINDOW) * 1e9)

    means = []
    for name, t_open, _ in windows:
        mean = measure.window_mean(time, current, t_open, t_open + REJECTION_WINDOW)
        means.append(mean)
        say(f"window_{name}_na", mean * 1e9)
    say("residual_na", measure.worst_abs(means) * 1e9)


def loop(folder):
    quiescent(folder, required=False)
    margins = []
    for path in sorted(os.listdir(folder)):
        if not (path.startswith("loop_") and path.endswith(".txt")):
            continue
        table = measure.read_table(os.path.join(folder, path))
        frequency = measure.column(table, "frequency")
        voltage = measure.column(table, "tv_re") + 1j * measure.column(table, "tv_im")
        current = measure.column(table, "ti_re") + 1j * measure.column(table, "ti_im")
        gain = measure.middlebrook(voltage, current)
        margin = min(measure.phase_margins(frequency, gain))
        say(f"margin_{path[5:-4]}_deg", margin)
        margins.append(margin)
    if not margins:
        raise measure.MeasureError("no loop_*.txt written")
    say("phase_margin_deg", min(margins))


def noise(folder):
    quiescent(folder)
    totals = []
    for path in sorted(os.listdir(folder)):
        if not (path.startswith("noise_") and path.endswith(".raw")):
            continue
        table = measure.read_raw(os.path.join(folder, path))
        for name, density in table.items():
            if name.startswith("onoise") and (np.any(~np.isfinite(density)) or np.any(density < 0)):
                raise measure.MeasureError(f"{path}: {name} is negative or NaN")
        frequency = measure.column(table, "frequency")
        density = measure.column(table, "inoise_spectrum")
        total = measure.integrate_noise(frequency, density, 1.0, 5e3)
        say(f"in_{path[6:-4]}_pa", total * 1e12)
        totals.append(total)
    if not totals:
        raise measure.MeasureError("no noise_*.raw written")
    say("in_rms_pa", max(totals) * 1e12)


def single_value(path):
    values = measure.read_values(path)
    if len(values) != 1:
        raise measure.MeasureError(f"{path} holds {len(values)} values, one expected")
    return next(iter(values.values()))


def cmr_test(folder):
    quiescent(folder)
    reference = single_value(os.path.join(folder, "reference.txt"))
    common_mode = single_value(os.path.join(folder, "common_mode.txt"))
    say("reference_na", reference * 1e9)
    say("common_mode_na", common_mode * 1e9)
    say("cm_difference_na", (common_mode - reference) * 1e9)


def startup(folder):
    values = measure.read_values(os.path.join(folder, "plan.txt"))
    table = measure.read_table(os.path.join(folder, "startup.txt"))
    time = measure.column(table, "time")
    sum_peak = float(np.max(measure.column(table, "v(xdut.sum)")))
    say("sum_peak_v", sum_peak)
    if sum_peak > values["sum_limit"]:
        raise measure.MeasureError(f"SUM reached {sum_peak:.3f} V, over the 1.8 V devices' "
                                   f"{values['sum_limit']:.2f} V")
    settle = measure.settle_time(time, settle_conditions(table), values["supplies_up"])
    say("settle_us", settle * 1e6)


def settle_conditions(table):
    """Class-AB currents inside their band and WE1, WE2 within 5 mV of VREF, point by point."""
    conditions = []
    for name in table:
        if name.startswith("iq_"):
            magnitude = np.abs(table[name])
            conditions.append((magnitude >= QUIESCENT_LOW) & (magnitude <= QUIESCENT_HIGH))
    if len(conditions) < 8:
        raise measure.MeasureError(f"{len(conditions)} class-AB device currents, 8 expected")
    vref = measure.column(table, "v(vref)")
    for pin in ("v(we1)", "v(we2)"):
        conditions.append(np.abs(measure.column(table, pin) - vref) <= 5e-3)
    return conditions


def startup_scan(folder):
    values = measure.read_values(os.path.join(folder, "plan.txt"))
    table = measure.read_table(os.path.join(folder, "startup.txt"))
    time = measure.column(table, "time")
    conditions = settle_conditions(table)

    # quiescent currents where the run ends, judged like an operating point
    final = {name: float(table[name][-1]) for name in table if name.startswith("iq_")}
    for name, value in final.items():
        say(name + "_na", abs(value) * 1e9)
    outside = measure.check_band(final, QUIESCENT_LOW, QUIESCENT_HIGH)
    if outside:
        raise measure.MeasureError("quiescent current outside 25 to 100 nA at the end of the run: "
                                   + ", ".join(short_name(name) for name in outside))
    settle = measure.settle_time(time, conditions, values["supplies_up"])
    say("settle_us", settle * 1e6)


def cmr_powerup(folder):
    values = measure.read_values(os.path.join(folder, "plan.txt"))
    table = measure.read_table(os.path.join(folder, "startup.txt"))
    time = measure.column(table, "time")
    conditions = settle_conditions(table)

    # quiescent currents where the run ends, and the extremes that the rows judge
    final = {name: abs(float(table[name][-1])) for name in table if name.startswith("iq_")}
    if not all(np.isfinite(value) for value in final.values()):
        raise measure.MeasureError("a quiescent current is not a number at the end of the run")
    for name, value in final.items():
        say(name + "_na", value * 1e9)
    say("iq_low_na", min(final.values()) * 1e9)
    say("iq_high_na", max(final.values()) * 1e9)

    # A sample left outside the band has no settling time, and its rows report it.
    if not measure.check_band(final, QUIESCENT_LOW, QUIESCENT_HIGH):
        say("settle_us", measure.settle_time(time, conditions, values["supplies_up"]) * 1e6)


def period_means(time, signal, edges):
    """Mean of a waveform over each period between consecutive edges."""
    if len(edges) < 2:
        raise measure.MeasureError("fewer than two clock edges")
    if time[0] > edges[0] or time[-1] < edges[-1]:
        raise measure.MeasureError("clock edges outside the run")
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (signal[1:] + signal[:-1]) / 2)))
    return np.diff(np.interp(edges, time, charge)) / np.diff(edges)


def overload(folder):
    quiescent(folder)
    plan = measure.read_values(os.path.join(folder, "plan.txt"))
    table = measure.read_table(os.path.join(folder, "overload.txt"))
    time = measure.column(table, "time")
    clock = measure.column(table, "v(clksrc)")
    bits = measure.column(table, "v(bs)")
    vint = measure.column(table, "v(xdut.xmod.vint)")
    offset = measure.column(table, "v(we1)") - measure.column(table, "v(vref)")
    pin_current = measure.column(table, "i(vmeter1)") - measure.column(table, "i(vmeter2)")
    threshold = plan["dvdd"] / 2

    # drive reached each way, from means over clock periods
    # The DEM edges put spikes of several hundred nA on the pins for a fraction of a period,
    # which a sample's peak would count.
    edges = measure.crossings(time, clock, threshold, rising=False)
    means = period_means(time, pin_current, edges)
    lengths = np.diff(edges)
    peak_pos, peak_neg = float(np.max(means)), float(np.min(means))
    say("peak_pos_na", peak_pos * 1e9)
    say("peak_neg_na", peak_neg * 1e9)
    say("held_pos_us", float(np.sum(lengths[means > OVERLOAD_LEVEL])) * 1e6)
    say("held_neg_us", float(np.sum(lengths[means < -OVERLOAD_LEVEL])) * 1e6)
    say("drive_na", min(peak_pos, -peak_neg) * 1e9)

    # recovery and ripple after each release
    recoveries = []
    ripples = []
    for way in ("pos", "neg"):
        release = plan[f"release_{way}"]
        stop = plan[f"stop_{way}"]
        if stop > time[-1]:
            raise measure.MeasureError(f"{way}: recovery span ends after the run")
        if stop - release < RIPPLE_SPAN:
            raise measure.MeasureError(f"{way}: recovery span shorter than the ripple window")
        span = time <= stop

        # one DEM period a window, so that the mirrors' exchange cancels in each
        windows = measure.dac_windows(time[span], clock[span], bits[span], vint[span], plan["cint"],
                                      threshold, release, DEM_BITS, DEM_BITS // 8, FULL_SCALE)
        errors = [current - measure.window_mean(time, pin_current, t_start, t_stop)
                  for t_start, t_stop, current in windows]
        say(f"final_error_{way}_na", errors[-1] * 1e9)
        recoveries.append(measure.recovery_time(windows, errors, RECOVERY_LIMIT, release))
        say(f"recovery_{way}_us", recoveries[-1] * 1e6)
        ripples.append(measure.peak_to_peak(time, offset, stop - RIPPLE_SPAN, stop))
        say(f"ripple_{way}_mv", ripples[-1] * 1e3)
    say("recovery_us", max(recoveries) * 1e6)
    say("ripple_mv", max(ripples) * 1e3)
    say("bs_glitches", measure.mid_period_toggles(time, clock, bits, threshold, GLITCH_GUARD))


def open_electrode(folder):
    quiescent(folder)
    plan = measure.read_values(os.path.join(folder, "plan.txt"))
    connected = plan["connected"]
    if connected not in (1, 2):
        raise measure.MeasureError(f"connected electrode {connected:g}, 1 or 2 expected")
    table = measure.read_table(os.path.join(folder, "open_electrode.txt"))
    time = measure.column(table, "time")
    if time[-1] - plan["settled"] < RIPPLE_SPAN * 0.99:
        raise measure.MeasureError("run too short after settling")

    # ripple of the connected pin only
    offset = (measure.column(table, f"v(we{connected:.0f})")
              - measure.column(table, "v(vref)"))
    say("ripple_mv", measure.peak_to_peak(time, offset, plan["settled"], time[-1]) * 1e3)


def dac_state(folder, state, sign):
    """SUM current of one DAC state, after checking that its operating point holds."""
    values = measure.read_values(os.path.join(folder, f"op_{state}.txt"))
    current = values["i(vsense)"]
    # a transient operating point that stopped short leaves Cint charging
    if abs(values["i(vdac)"] - current) > KCL_TOLERANCE * abs(current):
        raise measure.MeasureError(f"{state}: DAC gives {values['i(vdac)']:.4g} A and the "
                                   f"fixture takes {current:.4g} A, no DC solution")
    if abs(values["v(sum)"] - values["v(vcm_mod)"]) > SUM_TOLERANCE:
        raise measure.MeasureError(f"{state}: SUM at {values['v(sum)']:.4f} V, "
                                   f"VCM_MOD at {values['v(vcm_mod)']:.4f} V")
    if sign * current <= 0:
        raise measure.MeasureError(f"{state}: {current:.4g} A has the wrong sign")
    return abs(current), values["i(vdac_supply)"]


def dac(folder):
    source, source_supply = dac_state(folder, "source", 1)
    sink, sink_supply = dac_state(folder, "sink", -1)
    say("dac_source_na", source * 1e9)
    say("dac_sink_na", sink * 1e9)
    say("dac_supply_na", max(source_supply, sink_supply) * 1e9)
    # positive when the source is the stronger, which reads high
    say("dac_offset_na", (source - sink) / 2 * 1e9)
    say("full_scale_na", (source + sink) / 2 * 1e9)


BENCHES = {"chain": chain, "rejection": rejection, "loop": loop, "noise": noise,
           "startup": startup, "quiescent": quiescent, "overload": overload,
           "open_electrode": open_electrode, "cmr_test": cmr_test, "dac": dac,
           "startup_scan": startup_scan, "cmr_powerup": cmr_powerup}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    print(f"post: {args.bench} in {args.folder}", file=sys.stderr)
    try:
        BENCHES[args.bench](args.folder)
    except (measure.MeasureError, KeyError) as error:
        print(f"post {args.bench} failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
