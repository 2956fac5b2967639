"""Error and noise model of the front end and modulator"""

import math

import numpy as np

from model.modulator import CLOCK_HZ, FULL_SCALE_NA, PERIOD_S, modulate, reading_na

SCAN_V_PER_S = 300.0
CDL_F = 1e-9
RS_OHM = 50e3
MISMATCH = 0.10
FARADAIC_NA = 10.0
BAND_HZ = 5e3
DBFS = -2.0
SWEEP_DBFS = (-60.0, -50.0, -40.0, -30.0, -20.0, -10.0, -6.0, -4.0, -2.0, -1.0, 0.0)
DEM_HALF_PERIODS = 32
WINDOW_BITS = 256
SIGNAL_GUARD_BINS = 3
DC_GUARD_BINS = 3


def background_na(times_s, ramp, cdl_f=CDL_F, charged=False):
    """Double-layer current into each WE pin (ramp = +1 up, -1 down).

    The scan starts from rest, or with the double layers already charged to the ramp's
    background by a step of the scan at time zero.
    """
    times_s = np.asarray(times_s, dtype=float)
    if charged:
        return np.full(times_s.shape, ramp * cdl_f * SCAN_V_PER_S * 1e9)
    tau = cdl_f * RS_OHM
    return ramp * cdl_f * SCAN_V_PER_S * 1e9 * (1.0 - np.exp(-times_s / tau))


def faradaic_pole(faradaic_na, parameters):
    """Pin current from the faradaic current through the Rs Cdl pole, steady at the start."""
    tau_periods = CDL_F * (RS_OHM + parameters["zin_ohm"]) / PERIOD_S
    decay = math.exp(-1.0 / tau_periods)
    faradaic_na = np.asarray(faradaic_na, dtype=float)
    pin = np.empty_like(faradaic_na)
    state = faradaic_na[0]
    for index, value in enumerate(faradaic_na):
        state = decay * state + (1.0 - decay) * value
        pin[index] = state
    return pin


def dem_square(count):
    """Sign of the conveyor mirrors' DEM residue in each period."""
    return np.where((np.arange(count) // DEM_HALF_PERIODS) % 2 == 0, 1.0, -1.0)


def sum_current_na(parameters, pin_na, common_na):
    """Mean current into SUM in each period, from the pin current and the background of each pin."""
    pin_na = np.asarray(pin_na, dtype=float)
    common_na = np.broadcast_to(np.asarray(common_na, dtype=float), pin_na.shape)
    split = np.where(common_na >= 0, parameters["split_up"], parameters["split_down"])
    exchange = np.where(common_na >= 0, parameters["exchange_up"], parameters["exchange_down"])
    return (parameters["conveyor_gain"] * pin_na + split * common_na
            + parameters["offset_na"] + parameters["pump_na"]
            + (parameters["dem_residue_na"] + exchange * common_na) * dem_square(pin_na.size))


def leak(parameters):
    """Share of the integrator charge lost in a period through the conductance at SUM."""
    return (parameters["sum_conductance_ns"] * 1e-9 * PERIOD_S
            / (parameters["cint_pf"] * 1e-12 * parameters["ota_gain"]))


def charge_limits(parameters):
    """Integrator charge (nA periods) at the two ends of the OTA's output range."""
    scale = parameters["cint_pf"] * 1e-12 / (PERIOD_S * 1e-9)
    low = -(parameters["swing_high_v"] - parameters["vcm_mod_v"]) * scale
    high = (parameters["vcm_mod_v"] - parameters["swing_low_v"]) * scale
    if not low < 0 < high:
        raise ValueError("VCM_MOD lies outside the integrator's range")
    return low, high


def run_modulator(parameters, current_na, clip=True):
    return modulate(current_na, source_na=parameters["dac_source_na"],
                    sink_na=parameters["dac_sink_na"], leak=leak(parameters),
                    switch_na=parameters["dac_switch_na"],
                    charge_limits=charge_limits(parameters) if clip else None)


# noise as seeded samples

def noise_samples_na(frequency, density, count, seed, band=(1.0, 2 * BAND_HZ)):
    """Seeded samples at the clock rate with a one-sided density (A per root hertz) within band."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or np.any(~np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density is missing, negative or not finite")
    if frequency[0] > band[0] * 1.0001 or frequency[-1] < band[1] * 0.9999:
        raise ValueError(f"noise spans {frequency[0]:g} to {frequency[-1]:g} Hz, "
                         f"not {band[0]:g} to {band[1]:g}")
    bins = np.fft.rfftfreq(count, PERIOD_S)
    inside = (bins >= band[0]) & (bins <= band[1])
    power = np.zeros(bins.size)
    power[inside] = np.exp(np.interp(np.log(bins[inside]), np.log(frequency),
                                     np.log(density ** 2 + 1e-300)))
    rng = np.random.default_rng(seed)
    phasors = (rng.standard_normal(bins.size) + 1j * rng.standard_normal(bins.size)) / math.sqrt(2)
    step = CLOCK_HZ / count
    spectrum = np.sqrt(power * step / 2) * count * phasors
    return np.fft.irfft(spectrum, n=count) * 1e9


# SNDR of a sine in the band

def signal_bin(count, frequency_hz=1e3):
    """An odd FFT bin near frequency_hz, so that the sine does not repeat within the record."""
    index = int(round(frequency_hz * count * PERIOD_S))
    return index if index % 2 else index + 1


def sndr_db(bits, signal_index, band_hz=BAND_HZ):
    """SNDR of a bitstream in the band, with a Hann window."""
    bits = np.asarray(bits, dtype=float)
    count = bits.size
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft((2 * bits - 1) * window)) ** 2
    top = int(band_hz * count * PERIOD_S)
    if not DC_GUARD_BINS + SIGNAL_GUARD_BINS < signal_index < top - SIGNAL_GUARD_BINS:
        raise ValueError("signal bin outside the band")
    near = slice(signal_index - SIGNAL_GUARD_BINS, signal_index + SIGNAL_GUARD_BINS + 1)
    signal = spectrum[near].sum()
    rest = spectrum[DC_GUARD_BINS:top + 1].sum() - signal
    return 10 * math.log10(signal / rest)


def model_sndr(parameters, frequency, density, count=2 ** 16, seed=1, level_dbfs=DBFS):
    index = signal_bin(count)
    amplitude = FULL_SCALE_NA * 10 ** (level_dbfs / 20)
    sine = amplitude * np.sin(2 * np.pi * index * np.arange(count) / count)
    noise = noise_samples_na(frequency, density, count, seed)
    current = sum_current_na(parameters, sine + noise, 0.0)
    bits, _ = run_modulator(parameters, current)
    return sndr_db(bits, index)


def sndr_sweep(parameters, frequency, density, levels_dbfs=SWEEP_DBFS):
    """SNDR at each input level, with the same noise record."""
    return [(level, model_sndr(parameters, frequency, density, level_dbfs=level))
            for level in levels_dbfs]


# overload with mismatched electrodes

def overload_margin(parameters, count=4096, settle=256):
    """Smallest headroom (%) to full scale and at the integrator, with its case."""
    low, high = charge_limits(parameters)
    worst = None
    for ramp in (1, -1):
        for larger in (1, -1):
            for faradaic in (FARADAIC_NA, -FARADAIC_NA):
                background = ramp * CDL_F * SCAN_V_PER_S * 1e9
                difference = larger * MISMATCH * background
                common = background * (1 + larger * MISMATCH / 2)
                pin = np.full(count, difference + faradaic)
                current = sum_current_na(parameters, pin, common)
                mean = float(np.mean(current))

                # the DAC side that must balance the input, at 3 sigma of its own spread
                # Each side moves with the offset (half of source less sink) and with the full
                # scale that the bias mirror sets, taken as uncorrelated.
                capacity = (parameters["dac_sink_na"] if mean >= 0 else parameters["dac_source_na"])
                capacity -= 3 * math.hypot(parameters["dac_offset_sigma_na"],
                                           parameters["dac_level_sigma_na"])
                full_scale = 100 * (capacity - abs(mean)) / FULL_SCALE_NA

                _, charges = run_modulator(parameters, current, clip=False)
                charges = charges[settle:]
                integrator = 100 * min((high - charges.max()) / high, (charges.min() - low) / -low)

                margin = min(full_scale, integrator)
                case = (f"ramp {ramp:+d}, electrode {'1' if larger > 0 else '2'} larger, "
                        f"faradaic {faradaic:+.0f} nA")
                if worst is None or margin < worst[0]:
                    worst = (margin, full_scale, integrator, mean, case)
    return worst


# one transistor window, as the chain reads it

def window_prediction(parameters, first_edge_s, window_index, faradaic_na, ramp,
                      count=WINDOW_BITS, charged=False):
    """The window's reading corrected by the integrator step, as the model predicts it.

    Period k is decided at first_edge_s + k T, and the scan starts at time zero, from rest
    or with the double layers charged. Returns the corrected reading and the mean current
    into SUM over the window.
    """
    periods = window_index + count
    times = first_edge_s + np.arange(periods) * PERIOD_S
    pin = faradaic_pole(np.full(periods, faradaic_na), parameters)
    current = sum_current_na(parameters, pin, background_na(times, ramp, charged=charged))
    bits, charges = run_modulator(parameters, current)
    window = slice(window_index, periods)
    start = charges[window_index - 1] if window_index > 0 else 0.0
    corrected = reading_na(bits[window]) + (charges[periods - 1] - start) / count
    return corrected, float(np.mean(current[window]))
