"""Tests of the datasheet plot readers"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import datasheet_plots  # noqa: E402
import measure  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "plots")


def test_rejection_samples_by_corner():
    samples = datasheet_plots.rejection_samples(os.path.join(CASES, "good"))
    assert samples == {"ff_hot": [2.5], "tt": [-1.25, 0.75]}


def test_chain_readings_carry_sign():
    readings = {name: (ideal, value)
                for name, ideal, value in datasheet_plots.chain_readings(os.path.join(CASES, "good"))}
    assert readings["tt_sign_-1_slope_1"] == (-10.0, -9.5)
    assert readings["tt_sign_1_slope_1"] == (10.0, 10.25)


def test_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        datasheet_plots.rejection_samples(os.path.join(CASES, "garbled"))


def test_missing_runs_fail():
    with pytest.raises(measure.MeasureError):
        datasheet_plots.rejection_samples(os.path.join(CASES, "nothing_here"))


def test_sndr_sweep_reads_and_rejects_nan():
    level, sndr = datasheet_plots.sndr_sweep(os.path.join(CASES, "sndr_good.csv"))
    assert list(level) == [-40, -20, -2]
    assert list(sndr) == [20.5, 38.0, 55.5]
    with pytest.raises(measure.MeasureError):
        datasheet_plots.sndr_sweep(os.path.join(CASES, "sndr_nan.csv"))
    with pytest.raises(measure.MeasureError):
        datasheet_plots.sndr_sweep(os.path.join(CASES, "missing.csv"))
