"""Tests of the datasheet results table"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import results_table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases", "results")
LIMITS = os.path.join(CASES, "limits.toml")


def worst(name):
    limits = results_table.read_limits([LIMITS])
    return results_table.worst_rows(limits, results_table.read_values(os.path.join(CASES, name)))


@pytest.mark.parametrize("name", ["values_good.csv", "values_reversed.csv"])
def test_worst_is_nearest_limit_in_either_order(name):
    rows = worst(name)
    assert rows["window"]["where"] == "ff_hot"
    assert rows["window"]["margin"] == pytest.approx(0.5)
    assert rows["margin"]["where"] == "ss_cold"
    assert rows["margin"]["margin"] == pytest.approx(2.0)


def test_miss_has_negative_margin_and_source():
    rows = worst("values_missed.csv")
    assert rows["window"]["margin"] == pytest.approx(-0.5)
    text = results_table.table(results_table.read_limits([LIMITS]), rows)
    assert "missed" in text
    assert "     - model" in text


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_short.csv", "missing.csv"])
def test_bad_input_fails(name):
    with pytest.raises(results_table.ResultsError):
        worst(name)


def test_source_says_which_benches_hold_the_cmr():
    print("the DAC bench holds no CMR, and the agreement sets the model against transistors")
    limits = {"dac": {"name": "dac", "figure": "dac.dac_offset_na", "max": 0.9},
              "agreement": {"name": "agreement", "figure": "agreement.agreement_na", "max": 0.8},
              "chain": {"name": "chain", "figure": "chain.error_na", "max": 1.5}}
    rows = {name: {"value": 0.1, "where": "tt", "unit": "nA", "margin": 0.5} for name in limits}
    lines = results_table.table(limits, rows).splitlines()
    sources = [line.strip() for line in lines[17::8]]
    assert sources == ["- transistors, DAC alone", "- model against transistors, CMR extracted",
                       "- transistors, CMR extracted"]
