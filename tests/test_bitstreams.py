"""Sequencer bitstream tests"""

import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from model import bitstreams  # noqa: E402
from model.bitstreams import Chip, Pattern, Sequence  # noqa: E402

QUANTUM_NA = 100.0 / 64


def columns(rows):
    names = ("rst_n", "start", "bs", "test_diff", "test_cm", "test_cmr", "done", "pass")
    table = np.array(rows)
    return {name: table[:, index] for index, name in enumerate(names)}


def runs_of(name):
    chip, build, verdicts = bitstreams.SCENARIOS[name]
    return bitstreams.scenario(chip, build(), verdicts)


def test_good_chip_reads_its_test_currents():
    _, runs = runs_of("good")
    assert len(runs) == 2
    for run in runs:
        zero = (2 * run.counts[0] / 64 - 1) * 50
        reference = (2 * run.counts[2] / 64 - 1) * 50
        differential, common_mode = bitstreams.window_readings(run.counts)
        assert abs(zero) <= QUANTUM_NA
        assert reference == pytest.approx(3.0, abs=QUANTUM_NA)
        assert differential == pytest.approx(20.0, abs=QUANTUM_NA)
        assert common_mode == pytest.approx(-20.0, abs=QUANTUM_NA)


@pytest.mark.parametrize("name, differential, common_mode", [
    ("itest_open", 0.0, 0.0), ("dead_cmr", 20.0, 0.0), ("diff_reversed", -20.0, -20.0),
    ("cmr_reversed", 20.0, 20.0), ("standing_high", 20.0, -20.0), ("standing_low", 20.0, -20.0)])
def test_faulty_and_offset_chips(name, differential, common_mode):
    _, (run,) = runs_of(name)
    readings = bitstreams.window_readings(run.counts)
    assert readings == pytest.approx((differential, common_mode), abs=QUANTUM_NA)


def test_standing_current_moves_both_common_mode_windows():
    _, (high,) = runs_of("standing_high")
    _, (low,) = runs_of("standing_low")
    assert (2 * high.counts[2] / 64 - 1) * 50 == pytest.approx(16.0, abs=QUANTUM_NA)
    assert (2 * low.counts[2] / 64 - 1) * 50 == pytest.approx(-16.0, abs=QUANTUM_NA)


def test_test_controls_follow_the_windows():
    rows, _ = runs_of("itest_open")
    table = columns(rows)

    # START is high from period 12 and the zero phase begins after edge 14
    assert np.flatnonzero(table["start"])[0] == 12
    assert list(np.flatnonzero(table["test_diff"])) == list(range(110, 206))
    assert list(np.flatnonzero(table["test_cmr"])) == list(range(206, 398))
    assert list(np.flatnonzero(table["test_cm"])) == list(range(302, 398))
    assert list(np.flatnonzero(table["done"])) == list(range(398, len(rows)))
    assert not table["pass"].any()


def test_reset_in_mid_test_clears_the_run():
    rows, _ = runs_of("reset_mid_test")
    table = columns(rows)
    resets = np.flatnonzero(table["rst_n"] == 0)
    middle = resets[resets > 4]
    assert len(middle) == 3
    assert table["test_diff"][middle[0] - 1] == 1
    assert not table["test_diff"][middle].any()
    assert not table["done"][: middle[-1] + 100].any()
    assert table["pass"][-1] == 1


def test_restart_begins_a_new_zero_window():
    rows, _ = runs_of("restart_mid_test")
    table = columns(rows)
    rises = np.flatnonzero(np.diff(table["start"]) == 1) + 1
    assert len(rises) == 2
    restart = rises[1]
    assert table["test_cm"][restart + 1] == 1
    assert table["test_cm"][restart + 2] == 0
    assert np.flatnonzero(table["done"])[0] == restart + 2 + 4 * 96
    assert table["pass"][-1] == 1


@pytest.mark.parametrize("name, counts", [
    ("bounds_low", [0, 7, 7, 0]), ("bounds_high", [2, 24, 23, 2]),
    ("below_diff_min", [0, 6, 7, 0]), ("above_diff_max", [2, 25, 23, 2])])
def test_placed_bits_give_their_counts(name, counts):
    _, (run,) = runs_of(name)
    assert run.counts == counts


def test_placed_bits_sit_on_the_window_edges():
    pattern = Pattern((2, 0, 0, 0), (1,))
    bits = pattern.bits(range(4 * 96))
    assert list(np.flatnonzero(bits)) == [32, 95, 96 + 31]


def test_wrong_number_of_verdicts_fails():
    with pytest.raises(ValueError):
        bitstreams.scenario(Chip(), Sequence().reset().idle(8).run(), (True, True))
    with pytest.raises(ValueError):
        bitstreams.scenario(Chip(), Sequence().reset().idle(8).pulse().idle(100), (True,))


def test_unknown_chip_current_fails():
    with pytest.raises(ValueError):
        bitstreams.scenario(Chip(standing_na=float("nan")), Sequence().reset().idle(8).run(), (True,))


def test_written_files_hold_their_period_count(tmp_path):
    bitstreams.main([str(tmp_path)])
    for name in bitstreams.SCENARIOS:
        lines = (tmp_path / f"{name}.txt").read_text().splitlines()
        assert int(lines[0]) == len(lines) - 1
        assert all(len(line.split()) == 8 for line in lines[1:])
    assert "good run 2" in (tmp_path / "verdicts.txt").read_text()


def test_unwritable_folder_fails(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("")
    with pytest.raises(OSError):
        bitstreams.main([str(blocker / "sequencer")])
