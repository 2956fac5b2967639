"""Production-test prediction from an afe transient through the test states"""

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "scripts"))
import decks  # noqa: E402
from modulator import modulate  # noqa: E402
import measure  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STATES_DECK = os.path.join(ROOT, "model", "test_states.sp")
SEQUENCER = os.path.join(ROOT, "rtl", "sequencer.sv")

STATES = ("zero", "differential", "cm_reference", "common_mode")
PERIOD = 781.25e-9
FIXTURE_OHM = 2e6
GAP_BITS = 32
WINDOW_BITS = 64
CASES = ("built", "itest_open", "cmr_dead")
EXPECTED_PASS = {"built": True, "itest_open": False, "cmr_dead": False}
THRESHOLDS = ("DIFF_MIN", "DIFF_MAX", "CM_MIN", "CM_MAX")
CMR_SOURCES = ("sn1", "sn2", "sn3", "sp1", "sp2", "sp3")


class ModelError(RuntimeError):
    pass


def sequence_counts(period_na):
    """Ones of each window from the mean SUM current of every period of the sequence."""
    period_na = np.asarray(period_na, dtype=float)
    period_bits = GAP_BITS + WINDOW_BITS
    if period_na.size != len(STATES) * period_bits:
        raise ModelError(f"{period_na.size} periods, {len(STATES) * period_bits} expected")
    bits, _ = modulate(period_na)
    counts = {}
    for index, state in enumerate(STATES):
        start = index * period_bits + GAP_BITS
        counts[state] = int(bits[start:start + WINDOW_BITS].sum())
    return counts


def window_counts(currents_na):
    """Ones of each window when every state holds one current, each window after its gap."""
    missing = [state for state in STATES if state not in currents_na]
    if missing:
        raise ModelError("no current for " + ", ".join(missing))
    period_bits = GAP_BITS + WINDOW_BITS
    return sequence_counts(np.concatenate([np.full(period_bits, float(currents_na[state]))
                                           for state in STATES]))


def window_means(period_na):
    """Mean SUM current of each window, for the report."""
    period_bits = GAP_BITS + WINDOW_BITS
    return {state: float(np.mean(period_na[index * period_bits + GAP_BITS:
                                           (index + 1) * period_bits]))
            for index, state in enumerate(STATES)}


def steps(counts):
    """Differential less zero, and common mode less its reference."""
    return (counts["differential"] - counts["zero"],
            counts["common_mode"] - counts["cm_reference"])


def verdict(counts, thresholds):
    differential, common_mode = steps(counts)
    return (thresholds["DIFF_MIN"] <= differential <= thresholds["DIFF_MAX"]
            and thresholds["CM_MIN"] <= common_mode <= thresholds["CM_MAX"])


def read_thresholds(path=SEQUENCER):
    """The thresholds of the sequencer, its parameter defaults."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ModelError(f"cannot read {path}: {error}") from error
    thresholds = {}
    for name in THRESHOLDS:
        found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(-?\d+)", text)
        if len(found) != 1:
            raise ModelError(f"{path} sets {name} {len(found)} times, once expected")
        thresholds[name] = int(found[0])
    if thresholds["DIFF_MIN"] > thresholds["DIFF_MAX"] or thresholds["CM_MIN"] > thresholds["CM_MAX"]:
        raise ModelError(f"{path}: a threshold window is empty")
    return thresholds


def remove_itest(deck):
    """The deck with ITEST open: the bench's source and its 100 Mohm taken out."""
    lines = deck.split("\n")
    kept = [line for line in lines if not re.match(r"(?i)[ir]itest\s", line)]
    removed = sorted(line.split()[0].lower() for line in lines if line not in kept)
    if removed != ["iitest", "ritest"]:
        raise ModelError(f"the deck's ITEST source is {' '.join(removed) or 'missing'}, "
                         "iitest and ritest expected")
    return "\n".join(kept)


def disable_cmr_output(netlist):
    """Cut the sources of the CMR's output devices from their degeneration nodes.

    Each source is moved to a node of its own, which leaves the device open, so the
    outputs to both electrodes and the test branch carry no current.
    """
    lines = netlist.split("\n")
    inside, cut = False, {name: 0 for name in CMR_SOURCES}
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        first = words[0].lower()
        if first == ".subckt":
            inside = len(words) > 1 and words[1].lower() == "cmr"
        elif first == ".ends":
            inside = False
        elif inside and first[0] in "xm" and len(words) > 5 and re.search(r"(?i)fet", words[5]) \
                and words[3].lower() in cut:
            cut[words[3].lower()] += 1
            words[3] = f"{words[3]}_open"
            lines[index] = " ".join(words)
    missing = [name for name, count in cut.items() if count == 0]
    if missing:
        raise ModelError("no CMR output device on " + ", ".join(missing))
    return "\n".join(lines)


def run_ngspice(folder, deck_name="run.sp"):
    """Run one deck in its folder, or raise on any error in its log."""
    log = os.path.join(folder, "run.log")
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", deck_name], cwd=folder, stdout=handle,
                              stderr=subprocess.STDOUT)
    try:
        decks.check_log(log, done.returncode)
    except decks.SimulationError as error:
        raise ModelError(f"ngspice in {folder} failed: {error}") from error


def read_states(folder):
    """Mean SUM current of every period of the sequence, in nA.

    The fixture reads SUM through 2 Mohm across Cint, which lags the conveyor current by
    R Cint. The period means are taken back through that lag: I = i + R Cint di/dt.
    """
    plan = measure.read_values(os.path.join(folder, "plan.txt"))
    table = measure.read_table(os.path.join(folder, "states.txt"))
    time_points = measure.column(table, "time")
    sensed = measure.column(table, "i(vsense)")
    if "t_zero" not in plan or "cint" not in plan or not 0.5e-12 < plan["cint"] < 2e-12:
        raise ModelError(f"{folder}/plan.txt lacks t_zero or a credible cint")
    lag = FIXTURE_OHM * plan["cint"]
    count = len(STATES) * (GAP_BITS + WINDOW_BITS)
    edges = plan["t_zero"] + PERIOD * np.arange(count + 1)
    if time_points[0] > edges[0] or time_points[-1] < edges[-1]:
        raise ModelError(f"{folder}/states.txt does not span the {count} periods")
    at_edges = np.interp(edges, time_points, sensed)
    means = np.array([measure.window_mean(time_points, sensed, edges[index], edges[index + 1])
                      for index in range(count)])
    return 1e9 * (means + lag * np.diff(at_edges) / PERIOD)


def case_files(case, deck, netlist):
    """Deck and netlist of one case."""
    if case == "itest_open":
        deck = remove_itest(deck)
    elif case == "cmr_dead":
        netlist = disable_cmr_output(netlist)
    elif case != "built":
        raise ModelError(f"unknown case {case}")
    return deck, netlist


def simulate_states(case, folder, header, netlist_text):
    """SUM current of every period of one case, from an afe transient through the states."""
    with open(STATES_DECK) as handle:
        template = handle.read()
    body = template.split("\n", 1)[1]
    deck, netlist = case_files(case, body, netlist_text)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"test_states {case}\n.include {header}\n.include cells.spice\n"
                     + "\n".join(decks.absolute_include(line) for line in deck.split("\n")))
    run_ngspice(folder)
    return read_states(folder)


def predict(folder, header, netlist_text, thresholds):
    """Window counts and verdict of every case."""
    prediction = {}
    for case in CASES:
        print(f"production_test: afe transient of {case}", file=sys.stderr, flush=True)
        period_na = simulate_states(case, os.path.join(folder, f"model_{case}"), header,
                                    netlist_text)
        counts = sequence_counts(period_na)
        prediction[case] = {"currents_na": window_means(period_na), "counts": counts,
                            "pass": verdict(counts, thresholds)}
    return prediction
