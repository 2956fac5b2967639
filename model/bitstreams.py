"""Sequencer testbench bitstreams."""

import argparse
import os
import sys
from dataclasses import dataclass

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model.modulator import modulate, reading_na  # noqa: E402

GAP_BITS = 32
WINDOW_BITS = 64
PHASE_BITS = GAP_BITS + WINDOW_BITS
TEST_NA = 20.0

# the sequencer's default thresholds, in ones of a window against its reference
DIFF_MIN, DIFF_MAX = 7, 22
CM_MIN, CM_MAX = -21, -7

# START passes two synchroniser stages and an edge detector, so the zero window's
# gap begins with the bit sampled on the third rising edge after START is sampled high.
START_EDGES = 2

ZERO, DIFFERENTIAL, CM_REFERENCE, COMMON_MODE, FINISHED = range(5)
WINDOW_NAMES = ("zero", "differential", "cm_reference", "common_mode")


@dataclass(frozen=True)
class Chip:
    itest: bool = True
    diff_sign: float = 1.0
    cmr_gain: float = 1.0
    standing_na: float = 3.0

    def sum_na(self, test_diff, test_cm, test_cmr):
        """Mean current into SUM for one state of the test controls."""
        test = TEST_NA if self.itest else 0.0
        current = self.diff_sign * test if test_diff else 0.0
        if test_cmr:
            current += self.standing_na
            if test_cm:
                current -= self.cmr_gain * test
        return current


@dataclass
class Run:
    counts: list
    verdict: bool = False


class Sequence:
    """Tester stimulus, one (rst_n, start) pair for each clock period."""

    def __init__(self):
        self.rst_n = []
        self.start = []

    def hold(self, periods, rst_n=1, start=0):
        self.rst_n += [rst_n] * periods
        self.start += [start] * periods
        return self

    def reset(self, periods=4):
        return self.hold(periods, rst_n=0)

    def idle(self, periods):
        return self.hold(periods)

    def pulse(self, periods=4):
        return self.hold(periods, start=1)

    def run(self, periods=4 * PHASE_BITS + START_EDGES + 8):
        """Start pulse followed by enough idle periods to finish a whole test."""
        return self.pulse().idle(periods - 4)


def controls(phase):
    return (int(phase == DIFFERENTIAL), int(phase == COMMON_MODE),
            int(phase in (CM_REFERENCE, COMMON_MODE)))


def schedule(sequence):
    """Phase after each rising edge, the window that each edge counts in, and the
    edges that start or finish a run."""
    periods = len(sequence.rst_n)
    phases = np.full(periods, -1)
    windows = np.full(periods, -1)
    indices = np.full(periods, -1)
    starts = np.zeros(periods, dtype=int)
    finished = np.zeros(periods, dtype=int)
    sync = [0, 0, 0]
    phase, index = -1, 0
    for period in range(periods):
        if not sequence.rst_n[period]:
            sync, phase, index = [0, 0, 0], -1, 0
        else:
            edge = sync[1] and not sync[2]
            sync = [sequence.start[period], sync[0], sync[1]]
            if edge:
                phase, index = ZERO, 0
                starts[period] = 1
            elif ZERO <= phase < FINISHED:
                indices[period] = phase * PHASE_BITS + index
                if index >= GAP_BITS:
                    windows[period] = phase
                if index == PHASE_BITS - 1:
                    phase, index = phase + 1, 0
                    finished[period] = phase == FINISHED
                else:
                    index += 1
        phases[period] = phase
    return phases, windows, indices, starts, finished


@dataclass(frozen=True)
class Pattern:
    """Window counts placed bit by bit to probe the window edges and the thresholds.

    Each window's ones sit on its first and last bit before the rest, and a one is
    placed on the last gap bit of every window listed in before_window.
    """
    counts: tuple
    before_window: tuple = ()

    def bits(self, indices):
        ones = set()
        for window, count in enumerate(self.counts):
            first = window * PHASE_BITS + GAP_BITS
            last = first + WINDOW_BITS - 1
            ones.update([first, last][:count])
            ones.update(range(first + 1, first + 1 + max(count - 2, 0)))
        ones.update(window * PHASE_BITS + GAP_BITS - 1 for window in self.before_window)
        return np.array([int(index in ones) for index in indices])


def scenario(chip, sequence, verdicts):
    """Stimulus, bitstream and expected outputs of one testbench scenario."""
    phases, windows, indices, starts, finished = schedule(sequence)
    if finished.sum() != len(verdicts):
        raise ValueError(f"sequence finishes {finished.sum()} runs, "
                         f"{len(verdicts)} verdicts given")
    states = np.array([controls(phase) for phase in phases])

    if isinstance(chip, Pattern):
        bs = chip.bits(indices)
    else:
        # model the chip from the controls after each edge
        currents = [chip.sum_na(*state) for state in states]
        bits, _ = modulate(currents)

        # BS changes on the falling edge, one period after the decision
        bs = np.concatenate(([0], bits[:-1]))

    # count each window and hold the verdict from the end of its run
    runs, counts = [], [0] * 4
    done = pass_ = 0
    rows = []
    for period, phase in enumerate(phases):
        if starts[period]:
            counts = [0] * 4
        if windows[period] >= 0:
            counts[windows[period]] += int(bs[period])
        if finished[period]:
            runs.append(Run(counts=list(counts), verdict=verdicts[len(runs)]))
            done, pass_ = 1, int(runs[-1].verdict)
        elif phase != FINISHED:
            done = pass_ = 0
        rows.append((sequence.rst_n[period], sequence.start[period], int(bs[period]),
                     *states[period], done, pass_))
    return rows, runs


def good_chip_twice():
    return Sequence().reset().idle(8).run().idle(20).run().idle(10)


def one_run():
    return Sequence().reset().idle(8).run().idle(10)


def reset_mid_test():
    # assert reset in the middle of the differential window
    middle = START_EDGES + PHASE_BITS + GAP_BITS + WINDOW_BITS // 2
    return (Sequence().reset().idle(8).pulse().idle(middle - 4).reset(3)
            .idle(150).run().idle(10))


def restart_mid_test():
    # start again in the middle of the common-mode window
    middle = START_EDGES + 3 * PHASE_BITS + GAP_BITS + WINDOW_BITS // 2
    return Sequence().reset().idle(8).pulse().idle(middle - 4).run().idle(10)


SCENARIOS = {
    "good": (Chip(), good_chip_twice, (True, True)),
    "itest_open": (Chip(itest=False), one_run, (False,)),
    "dead_cmr": (Chip(cmr_gain=0.0), one_run, (False,)),
    "diff_reversed": (Chip(diff_sign=-1.0), one_run, (False,)),
    "cmr_reversed": (Chip(cmr_gain=-1.0), one_run, (False,)),
    "standing_high": (Chip(standing_na=16.0), one_run, (True,)),
    "standing_low": (Chip(standing_na=-16.0), one_run, (True,)),
    "reset_mid_test": (Chip(), reset_mid_test, (True,)),
    "restart_mid_test": (Chip(), restart_mid_test, (True,)),
    "bounds_low": (Pattern((0, DIFF_MIN, -CM_MAX, 0), (ZERO, COMMON_MODE)), one_run, (True,)),
    "bounds_high": (Pattern((2, 2 + DIFF_MAX, 2 - CM_MIN, 2), (DIFFERENTIAL, CM_REFERENCE)),
                    one_run, (True,)),
    "below_diff_min": (Pattern((0, DIFF_MIN - 1, -CM_MAX, 0)), one_run, (False,)),
    "above_diff_max": (Pattern((2, 3 + DIFF_MAX, 2 - CM_MIN, 2)), one_run, (False,)),
    "above_cm_max": (Pattern((0, DIFF_MIN, -CM_MAX - 1, 0)), one_run, (False,)),
    "below_cm_min": (Pattern((2, 2 + DIFF_MAX, 3 - CM_MIN, 2)), one_run, (False,)),
}


def window_readings(counts):
    """Differential and common-mode steps in nA from the four window counts."""
    zero, differential, reference, common_mode = (
        reading_na(np.r_[np.ones(count), np.zeros(WINDOW_BITS - count)]) for count in counts)
    return differential - zero, common_mode - reference


def write(folder):
    os.makedirs(folder, exist_ok=True)
    summary = []
    for name, (chip, build, verdicts) in SCENARIOS.items():
        rows, runs = scenario(chip, build(), verdicts)

        # write the period count, then one line a period
        path = os.path.join(folder, f"{name}.txt")
        with open(path, "w") as handle:
            handle.write(f"{len(rows)}\n")
            for row in rows:
                handle.write(" ".join(str(int(value)) for value in row) + "\n")

        for number, run in enumerate(runs):
            diff_na, cm_na = window_readings(run.counts)
            verdict = "PASS" if run.verdict else "FAIL"
            line = (f"{name} run {number + 1}: counts {' '.join(map(str, run.counts))}, "
                    f"differential {diff_na:+.2f} nA, common mode {cm_na:+.2f} nA, {verdict}")
            summary.append(line)
            print(line)
        print(f"wrote {path} ({len(rows)} periods)")

    with open(os.path.join(folder, "verdicts.txt"), "w") as handle:
        handle.write("\n".join(summary) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", nargs="?", default="build/sequencer")
    arguments = parser.parse_args(argv)
    write(arguments.folder)


if __name__ == "__main__":
    main()
