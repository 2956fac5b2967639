"""Production-test bench and model tests"""

import os
import shutil
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
CASES = os.path.join(HERE, "cases", "bist")
sys.path.insert(0, os.path.join(ROOT, "scripts"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import bist  # noqa: E402
import decks  # noqa: E402
import measure  # noqa: E402
import production_test as model  # noqa: E402

THRESHOLDS = {"DIFF_MIN": 6, "DIFF_MAX": 20, "CM_MIN": -22, "CM_MAX": -6}


def case_text(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def counts(zero, differential, cm_reference, common_mode):
    return dict(zip(model.STATES, (zero, differential, cm_reference, common_mode)))


# sequencer report in the ngspice log

def test_report_read():
    found, passed = bist.sequencer_report(case_text("run_good.log"))
    assert found == counts(32, 46, 33, 19)
    assert passed


@pytest.mark.parametrize("name", ["run_no_report.log", "run_garbled_report.log",
                                  "run_two_reports.log"])
def test_report_rejected(name):
    with pytest.raises(bist.BistError):
        bist.sequencer_report(case_text(name))


# DONE and PASS pins

def test_pins_pass():
    done_s, passed, stop_s = bist.pin_levels(os.path.join(CASES, "pins_pass"))
    assert done_s == pytest.approx(302.5e-6, abs=1e-9)
    assert passed
    assert stop_s == pytest.approx(305e-6)


def test_pins_fail():
    _, passed, _ = bist.pin_levels(os.path.join(CASES, "pins_fail"))
    assert not passed


def test_pins_never_done():
    with pytest.raises(bist.BistError):
        bist.pin_levels(os.path.join(CASES, "pins_never_done"))


def test_pins_garbled():
    with pytest.raises(measure.MeasureError):
        bist.pin_levels(os.path.join(CASES, "pins_garbled"))


def test_pins_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        bist.pin_levels(str(tmp_path))


def test_pin_disagrees_with_report(tmp_path):
    shutil.copytree(os.path.join(CASES, "pins_fail"), tmp_path, dirs_exist_ok=True)
    shutil.copy(os.path.join(CASES, "run_good.log"), tmp_path / "run.log")
    with pytest.raises(bist.BistError):
        bist.transistor_run(str(tmp_path), 0)


def test_failed_ngspice_rejected(tmp_path):
    shutil.copytree(os.path.join(CASES, "pins_pass"), tmp_path, dirs_exist_ok=True)
    shutil.copy(os.path.join(CASES, "run_good.log"), tmp_path / "run.log")
    assert bist.transistor_run(str(tmp_path), 0)["pass"]
    with pytest.raises(bist.BistError):
        bist.transistor_run(str(tmp_path), 1)
    with open(tmp_path / "run.log", "a") as handle:
        handle.write("Error: no such vector v(done)\n")
    with pytest.raises(bist.BistError):
        bist.transistor_run(str(tmp_path), 0)


# model windows

def test_model_counts_follow_the_currents():
    found = model.window_counts(counts(0.0, 20.0, 0.0, -20.0))
    differential, common_mode = model.steps(found)
    assert abs(found["zero"] - 32) <= 1
    assert 12 <= differential <= 14
    assert -14 <= common_mode <= -12


def test_model_counts_need_every_state():
    with pytest.raises(model.ModelError):
        model.window_counts({"zero": 0.0, "differential": 20.0, "cm_reference": 0.0})


def test_verdict_limits_inclusive():
    assert model.verdict(counts(32, 38, 32, 26), THRESHOLDS)
    assert model.verdict(counts(32, 52, 32, 10), THRESHOLDS)
    assert not model.verdict(counts(32, 37, 32, 20), THRESHOLDS)
    assert not model.verdict(counts(32, 53, 32, 20), THRESHOLDS)
    assert not model.verdict(counts(32, 45, 32, 27), THRESHOLDS)
    assert not model.verdict(counts(32, 45, 32, 9), THRESHOLDS)


def test_verdict_sign():
    assert not model.verdict(counts(45, 32, 19, 33), THRESHOLDS)


# thresholds of the sequencer

def test_thresholds_read():
    found = model.read_thresholds()
    assert set(found) == set(model.THRESHOLDS)
    assert found["DIFF_MIN"] < found["DIFF_MAX"] and found["CM_MIN"] < found["CM_MAX"]
    assert found["DIFF_MIN"] > 0 > found["CM_MAX"]


def test_thresholds_missing():
    with pytest.raises(model.ModelError):
        model.read_thresholds(os.path.join(CASES, "sequencer_no_cm_max.sv"))
    with pytest.raises(model.ModelError):
        model.read_thresholds(os.path.join(CASES, "no_such_sequencer.sv"))


# afe transient through the states

STATE_NA = (1.0, 21.0, 2.0, -19.0)
T_ZERO = 40e-6
CINT = 1e-12


def write_transient(folder, state_na=STATE_NA, cint=CINT, periods=None, value=None):
    """The fixture's reading of a current that steps at each state, lagged by R Cint."""
    period_bits = model.GAP_BITS + model.WINDOW_BITS
    periods = periods or len(model.STATES) * period_bits
    tau = model.FIXTURE_OHM * CINT
    time_points = np.arange(0.0, T_ZERO + periods * model.PERIOD + 1e-6, 10e-9)
    sensed = np.full(time_points.size, state_na[0] * 1e-9)
    for index in range(1, len(state_na)):
        start = T_ZERO + index * period_bits * model.PERIOD
        after = time_points >= start
        step = (state_na[index] - state_na[index - 1]) * 1e-9
        sensed[after] += step * (1.0 - np.exp(-(time_points[after] - start) / tau))
    with open(os.path.join(folder, "states.txt"), "w") as handle:
        handle.write(" time i(vsense)\n")
        for point, current in zip(time_points, sensed):
            handle.write(f" {point:.10e} {value if value else f'{current:.10e}'}\n")
    with open(os.path.join(folder, "plan.txt"), "w") as handle:
        handle.write(f"t_zero = {T_ZERO}\n")
        if cint:
            handle.write(f"cint = {cint}\n")


def test_transient_periods_follow_the_steps(tmp_path):
    write_transient(tmp_path)
    period_na = model.read_states(str(tmp_path))
    period_bits = model.GAP_BITS + model.WINDOW_BITS
    assert period_na.size == 4 * period_bits
    # the first period of each state carries its whole current once the lag is taken out
    for index, current in enumerate(STATE_NA):
        assert period_na[index * period_bits] == pytest.approx(current, abs=0.3)
    means = model.window_means(period_na)
    for state, current in zip(model.STATES, STATE_NA):
        assert means[state] == pytest.approx(current, abs=0.02)


def test_transient_counts_match_steady_states(tmp_path):
    write_transient(tmp_path)
    found = model.sequence_counts(model.read_states(str(tmp_path)))
    assert found == model.window_counts(dict(zip(model.STATES, STATE_NA)))


@pytest.mark.parametrize("broken", ["short", "no_cint", "garbled"])
def test_transient_rejected(tmp_path, broken):
    if broken == "short":
        write_transient(tmp_path, periods=300)
    elif broken == "no_cint":
        write_transient(tmp_path, cint=None)
    else:
        write_transient(tmp_path, value="nan-ish")
    with pytest.raises((model.ModelError, measure.MeasureError)):
        model.read_states(str(tmp_path))


def test_transient_missing(tmp_path):
    with pytest.raises(measure.MeasureError):
        model.read_states(str(tmp_path))


# cases of the deck and netlist

def test_itest_removed():
    deck = "vavdd AVDD 0 3.3\niitest AVDD ITEST 200n\nritest AVDD ITEST 100meg\nriba AVDD IBA 100meg\n"
    kept = model.remove_itest(deck)
    assert "iitest" not in kept and "ritest" not in kept
    assert "riba AVDD IBA" in kept


def test_itest_missing():
    with pytest.raises(model.ModelError):
        model.remove_itest("vavdd AVDD 0 3.3\nritest AVDD ITEST 100meg\n")
    with pytest.raises(model.ModelError):
        model.remove_itest("iitest AVDD ITEST 200n\niitest AVDD ITEST 200n\nritest AVDD ITEST 1g\n")


def test_cmr_output_cut():
    edited = model.disable_cmr_output(case_text("cmr_netlist.spice"))
    inside, outside = edited.split(".ends cmr")
    lines = {line.split()[0]: line.split() for line in inside.splitlines()
             if line.startswith("X") and "fet" in line}
    for device, source in (("X2", "sp2"), ("X3", "sn1"), ("X4", "sp3"), ("X5", "sn3"),
                           ("X6", "sn2"), ("X7", "sp1")):
        assert lines[device][3] == f"{source}_open"
    assert lines["X0"][3] == "AVDD"
    assert "X1 net_1 sp3 VSS" in inside
    assert "Cw1 AVDD sn1" in inside
    assert "X0 A B sn1 VSS" in outside


def test_cmr_output_missing():
    with pytest.raises(model.ModelError):
        model.disable_cmr_output(case_text("cmr_netlist_no_sp1.spice"))


def test_unknown_case():
    with pytest.raises(model.ModelError):
        model.case_files("cmr_open", "", "")


# agreement of transistors and model

def side(built, itest_open, cmr_dead, verdicts=(True, False, False)):
    return {case: {"counts": found, "pass": verdict}
            for case, found, verdict in zip(model.CASES, (built, itest_open, cmr_dead), verdicts)}


BUILT = counts(32, 46, 33, 19)
ITEST_OPEN = counts(32, 34, 33, 32)
CMR_DEAD = counts(32, 46, 32, 32)


def test_agreement_met():
    agree, worst = bist.agreement(side(BUILT, ITEST_OPEN, CMR_DEAD),
                                  side(counts(33, 44, 33, 20), ITEST_OPEN, CMR_DEAD))
    assert agree
    assert worst == 2


@pytest.mark.parametrize("order", [0, 1])
def test_agreement_count_off_by_three(order):
    sides = [side(BUILT, ITEST_OPEN, CMR_DEAD), side(BUILT, ITEST_OPEN, counts(32, 46, 29, 32))]
    agree, worst = bist.agreement(sides[order], sides[1 - order])
    assert not agree
    assert worst == 3


def test_agreement_needs_expected_verdicts():
    wrong = (True, True, False)
    agree, _ = bist.agreement(side(BUILT, ITEST_OPEN, CMR_DEAD, wrong),
                              side(BUILT, ITEST_OPEN, CMR_DEAD, wrong))
    assert not agree
    agree, _ = bist.agreement(side(BUILT, ITEST_OPEN, CMR_DEAD),
                              side(BUILT, ITEST_OPEN, CMR_DEAD, (False, False, False)))
    assert not agree


# compiled sequencer in the run folder

def test_cosim_link(tmp_path, monkeypatch):
    target = tmp_path / "build" / "Sequencer.vvp"
    target.parent.mkdir()
    target.write_text("")
    monkeypatch.setattr(decks, "ROOT", str(tmp_path))
    library = tmp_path / "sequencer.spice"
    library.write_text('.model m d_cosim simulation="ivlng" sim_args=["$ROOT/build/Sequencer.vvp"]\n')
    run = tmp_path / "run"
    run.mkdir()
    decks.localise_cosim(f".include {library}\n", str(run))
    assert 'sim_args=["./sequencer.vvp"]' in (run / "sequencer.spice").read_text()
    assert os.path.realpath(run / "sequencer.vvp") == str(target)


def test_deck_points_at_local_sequencer(tmp_path):
    run = tmp_path / "built"
    bist.write_deck("built", str(run), "header.spice", "* cells\n")
    deck = (run / "run.sp").read_text()
    assert f".include {run / 'sequencer.spice'}" in deck
    assert "$ROOT" not in deck and "$ROOT" not in (run / "sequencer.spice").read_text()


def test_cosim_link_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "ROOT", str(tmp_path))
    library = tmp_path / "sequencer.spice"
    library.write_text('sim_args=["$ROOT/build/none.vvp"]\n')
    with pytest.raises(decks.SimulationError):
        decks.localise_cosim(f".include {library}\n", str(tmp_path))
