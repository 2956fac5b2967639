"""Tests of the datasheet's production-test tables"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import production_tables  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "production")
THRESHOLDS = {"DIFF_MIN": 7, "DIFF_MAX": 22, "CM_MIN": -21, "CM_MAX": -7}
BENCH_SOURCE = "iitest AVDD ITEST 200n\nritest AVDD ITEST 100meg\n"


def runs(tt="tt", ss_cold="ss_cold", ff_hot="ff_hot"):
    return production_tables.read_runs([f"{corner}={os.path.join(CASES, name + '.log')}"
                                        for corner, name in (("tt", tt), ("ss_cold", ss_cold),
                                                             ("ff_hot", ff_hot))])


def test_steps_have_their_signs_and_sizes():
    tt = runs()["tt"]
    assert production_tables.model.steps(tt[("transistors", "built")]["counts"]) == (15, -14)
    assert production_tables.model.steps(tt[("model", "built")]["counts"]) == (15, -15)
    assert production_tables.model.steps(tt[("transistors", "cmr_dead")]["counts"]) == (15, 8)
    assert tt[("model", "built")]["pass"] and not tt[("model", "cmr_dead")]["pass"]


def test_guard_bands_and_their_corners():
    found = runs()
    assert production_tables.good_margin(found, THRESHOLDS, "model") == (5, ["ff_hot"])
    assert production_tables.good_margin(found, THRESHOLDS, "transistors") == (6, ["ss_cold"])
    dead = production_tables.fault_band(found, THRESHOLDS, "cmr_dead")
    assert (dead["low"], dead["high"], dead["room"], dead["corners"]) == (0, 9, 7, ["ss_cold"])
    open_pin = production_tables.fault_band(found, THRESHOLDS, "itest_open")
    assert (open_pin["low"], open_pin["high"], open_pin["room"], open_pin["corners"]) == (
        0, 1, 6, ["ss_cold", "ff_hot"])


def test_guard_bands_follow_the_corners_in_the_other_order():
    print("the ss_cold and ff_hot figures swapped: each worst moves with its figures")
    found = runs(ss_cold="ff_hot", ff_hot="ss_cold")
    assert production_tables.good_margin(found, THRESHOLDS, "model") == (5, ["ss_cold"])
    assert production_tables.good_margin(found, THRESHOLDS, "transistors") == (6, ["ff_hot"])
    dead = production_tables.fault_band(found, THRESHOLDS, "cmr_dead")
    assert (dead["room"], dead["corners"]) == (7, ["ff_hot"])


def test_summary_states_the_bands_and_the_source():
    source = production_tables.itest_source(BENCH_SOURCE)
    text = production_tables.summary(runs(), THRESHOLDS, source)
    assert "200 nA from AVDD with 100 Mohm from AVDD to ITEST" in text
    assert "adds (AVDD - V(ITEST)) / 100 Mohm to the pin" in text
    assert "at least 5 ones from the model's step of a good chip (fewest at ff_hot)" in text
    assert ("differential step of 0 to +1, at least 6 ones below DIFF_MIN (fewest at ss_cold and "
            "ff_hot)") in text
    assert "common-mode step of 0 to +9, at least 7 ones above CM_MAX (fewest at ss_cold)" in text


def test_tables_give_the_model_where_it_differs():
    found = runs()
    steps = production_tables.steps_table(found).splitlines()
    assert steps[8:14] == ["   * - tt", "     - as built", "     - +15", "     - -14 (-15)",
                           "     - PASS", "   * - tt"]
    counts = production_tables.counts_table(found).splitlines()
    assert counts[10:17] == ["   * - tt", "     - as built", "     - 32", "     - 47", "     - 33",
                             "     - 19 (18)", "     - PASS"]


def test_source_returning_to_vss_takes_current():
    source = production_tables.itest_source("iitest AVDD ITEST 200n\nritest ITEST 0 100meg\n")
    assert source["returns_to"] == "VSS"
    assert "takes V(ITEST) / 100 Mohm from the pin" in production_tables.source_text(source)


def test_step_inside_a_bound_fails():
    found = runs()
    found["tt"][("model", "cmr_dead")]["counts"]["common_mode"] = 24
    with pytest.raises(production_tables.TablesError):
        production_tables.summary(found, THRESHOLDS, production_tables.itest_source(BENCH_SOURCE))


@pytest.mark.parametrize("name", ["garbled", "no_model_verdict", "twice", "missing"])
def test_bad_log_fails(name):
    with pytest.raises(production_tables.TablesError):
        runs(ss_cold=name)


@pytest.mark.parametrize("pairs", [["tt=x", "ss_cold=y"], ["nokit=x"], ["tt"]])
def test_bad_corner_list_fails(pairs):
    with pytest.raises(production_tables.TablesError):
        production_tables.read_runs(pairs)


@pytest.mark.parametrize("deck", ["iitest AVDD ITEST 200n\n", "iitest AVDD ITEST 2x\nritest AVDD ITEST 1\n",
                                  "iitest AVDD SUM 200n\nritest AVDD ITEST 100meg\n"])
def test_bad_source_fails(deck):
    with pytest.raises(production_tables.TablesError):
        production_tables.itest_source(deck)


def test_agreement_names_the_largest_count_difference():
    found = runs()
    assert production_tables.agreement_text(found) == (
        "Every verdict equals the model's, and no count differs from the model's by more than 1.")
    found["ff_hot"][("transistors", "itest_open")]["counts"]["zero"] = 35
    found["tt"][("transistors", "built")]["pass"] = False
    assert production_tables.agreement_text(found) == (
        "1 of 9 verdicts differs from the model's, and no count differs from the model's by "
        "more than 3.")


def test_a_tie_names_every_corner():
    assert production_tables.fewest([(6, "tt"), (7, "ss_cold"), (6, "ff_hot"), (6, "tt")]) == (
        6, ["tt", "ff_hot"])
    assert production_tables.places(["tt", "ss_cold", "ff_hot"]) == "at every corner"


def test_command_writes_both_files_naming_the_run(tmp_path):
    logs = [f"{corner}={os.path.join(CASES, corner + '.log')}" for corner in ("tt", "ss_cold", "ff_hot")]
    script = os.path.join(os.path.dirname(__file__), "..", "scripts", "production_tables.py")
    subprocess.run([sys.executable, script, *logs, "--out", str(tmp_path), "--run", "run X"],
                   check=True, capture_output=True)
    for name in ("production_steps.rst", "production_counts.rst"):
        text = (tmp_path / name).read_text()
        assert text.startswith(".. Generated by scripts/production_tables.py from run X.")
    failed = subprocess.run([sys.executable, script, logs[0], "--out", str(tmp_path), "--run", "X"],
                            capture_output=True, text=True)
    assert failed.returncode != 0 and "no run for ss_cold, ff_hot" in failed.stderr
