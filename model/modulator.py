"""Behavioural first-order current-mode modulator."""

import numpy as np

CLOCK_HZ = 1.28e6
PERIOD_S = 1.0 / CLOCK_HZ
FULL_SCALE_NA = 50.0


def modulate(input_na, source_na=FULL_SCALE_NA, sink_na=FULL_SCALE_NA, leak=0.0,
             charge_na_periods=0.0, switch_na=0.0, charge_limits=None):
    """Return the bits and the integrator charge after each period.

    input_na holds the mean current into SUM in each period. A one means that the
    integrated charge is positive, and the DAC then sinks sink_na for the next period;
    a zero makes it source source_na. The charge is kept in nA times periods, and leak
    is the share of it lost in each period through the integrator's finite gain.
    switch_na is the charge that each change of the DAC state adds, and charge_limits,
    a (low, high) pair, clips the charge where the integrator runs out of swing.
    """
    currents = np.asarray(input_na, dtype=float)
    if currents.ndim != 1 or not np.all(np.isfinite(currents)):
        raise ValueError("input current must be a finite one-dimensional sequence")
    bits = np.zeros(currents.size, dtype=int)
    charges = np.zeros(currents.size)
    charge = float(charge_na_periods)
    previous = None
    for index, current in enumerate(currents):
        bit = charge > 0.0
        bits[index] = int(bit)
        charge = charge * (1.0 - leak) + current - (sink_na if bit else -source_na)
        if previous is not None and bit != previous:
            charge += switch_na
        if charge_limits is not None:
            charge = min(max(charge, charge_limits[0]), charge_limits[1])
        charges[index] = charge
        previous = bit
    return bits, charges


def reading_na(bits, full_scale_na=FULL_SCALE_NA):
    """Reading of a window of bits, (2 ones / N - 1) times full scale."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise ValueError("empty window")
    return (2.0 * bits.sum() / bits.size - 1.0) * full_scale_na
