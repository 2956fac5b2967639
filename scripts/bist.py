"""Production test of the whole macro under its sequencer, against the model"""

import os
import re
import resource
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import decks  # noqa: E402
import measure  # noqa: E402
import production_test as model  # noqa: E402

DECK = os.path.join(ROOT, "benches", "bist.sp")
PERIOD = 781.25e-9
COUNT_TOLERANCE = 2
JOBS = 3
REPORT = re.compile(r"^sequencer: zero (\d+) differential (\d+) cm_reference (\d+) "
                    r"common_mode (\d+) pass ([01])\s*$", re.M)


class BistError(RuntimeError):
    pass


def say(name, value):
    print(f"{name} = {value:.8g}" if isinstance(value, float) else f"{name} = {value}")


def progress(text):
    print(f"bist: {text}", file=sys.stderr, flush=True)


def sequencer_report(log_text):
    """Window counts and verdict that the sequencer displayed when DONE rose."""
    found = REPORT.findall(log_text)
    if len(found) != 1:
        raise BistError(f"the sequencer reported {len(found)} times, once expected")
    values = [int(value) for value in found[0]]
    return dict(zip(model.STATES, values[:4])), bool(values[4])


def pin_levels(folder):
    """Time at which DONE first rises, the level of PASS at the end, and the end."""
    threshold = measure.read_values(os.path.join(folder, "plan.txt"))["half_dvdd"]
    table = measure.read_table(os.path.join(folder, "bist.txt"))
    time_points = measure.column(table, "time")
    done = measure.column(table, "v(done)")
    passed = measure.column(table, "v(pass)")
    rises = measure.crossings(time_points, done, threshold)
    if rises.size == 0 or done[-1] <= threshold:
        raise BistError(f"DONE never rose in {folder}")
    return float(rises[0]), bool(passed[-1] > threshold), float(time_points[-1])


def write_deck(case, folder, header, netlist_text):
    """Deck of one case in its folder, with its own copy of any file that names $ROOT."""
    with open(DECK) as handle:
        body = handle.read().split("\n", 1)[1]
    deck, netlist = model.case_files(case, body, netlist_text)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "cells.spice"), "w") as handle:
        handle.write(netlist)

    deck = "\n".join(decks.absolute_include(line) for line in deck.split("\n"))
    deck = decks.localise_cosim(deck, folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(f"bist {case}\n.include {header}\n.include cells.spice\n" + deck)


def run_all(folders):
    """Run the decks, JOBS at a time, and return each one's exit status and CPU seconds."""
    waiting, running, results = list(folders), {}, {}
    while waiting or running:
        while waiting and len(running) < JOBS:
            folder = waiting.pop(0)
            with open(os.path.join(folder, "run.log"), "w") as log:
                process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log,
                                           stderr=subprocess.STDOUT)
            running[process.pid] = folder
            progress(f"started {folder}")
        pid, status, usage = os.wait4(-1, 0)
        if pid not in running:
            continue
        folder = running.pop(pid)
        results[folder] = (os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime)
        progress(f"finished {folder} in {results[folder][1]:.0f} s of CPU")
    return results


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def check_log(folder, status):
    path = os.path.join(folder, "run.log")
    try:
        decks.check_log(path, status)
    except decks.SimulationError as error:
        raise BistError(f"ngspice in {folder} failed: {error}") from error
    with open(path, errors="replace") as handle:
        return handle.read()


def transistor_run(folder, status):
    """Counts, verdicts and DONE time of one finished run, checked against each other."""
    counts, reported = sequencer_report(check_log(folder, status))
    done_s, pass_pin, stop_s = pin_levels(folder)
    if pass_pin != reported:
        raise BistError(f"{folder}: PASS pin {int(pass_pin)}, sequencer verdict {int(reported)}")
    return {"counts": counts, "pass": pass_pin, "done_s": done_s, "stop_s": stop_s}


def agreement(prediction, runs):
    """Verdicts equal to the model's and to the expected ones, and counts within tolerance."""
    worst = max(abs(runs[case]["counts"][state] - prediction[case]["counts"][state])
                for case in model.CASES for state in model.STATES)
    verdicts = all(runs[case]["pass"] == prediction[case]["pass"] == model.EXPECTED_PASS[case]
                   for case in model.CASES)
    return verdicts and worst <= COUNT_TOLERANCE, worst


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        header, netlist_path = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        with open(netlist_path) as handle:
            netlist_text = handle.read()
        thresholds = model.read_thresholds()

        # predict every case from afe transients
        before = children_cpu()
        prediction = model.predict(folder, header, netlist_text, thresholds)
        model_cpu = children_cpu() - before

        # run the macro in each case
        folders = {case: os.path.join(folder, case) for case in model.CASES}
        for case, case_folder in folders.items():
            write_deck(case, case_folder, header, netlist_text)
        # start the slowest case first
        results = run_all([folders[case] for case in ("cmr_dead", "built", "itest_open")])
        runs = {case: transistor_run(case_folder, results[case_folder][0])
                for case, case_folder in folders.items()}
    except (KeyError, OSError, model.ModelError, measure.MeasureError, decks.SimulationError,
            BistError) as error:
        print(f"bist failed: {error}", file=sys.stderr)
        return 1

    # report both sides and the verdicts
    agree, worst = agreement(prediction, runs)
    for case in model.CASES:
        for state in model.STATES:
            say(f"{case}_{state}", runs[case]["counts"][state])
            say(f"model_{case}_{state}", prediction[case]["counts"][state])
            say(f"model_{case}_{state}_na", prediction[case]["currents_na"][state])
        say(f"{case}_pass", int(runs[case]["pass"]))
        say(f"model_{case}_pass", int(prediction[case]["pass"]))
        say(f"{case}_done_us", runs[case]["done_s"] * 1e6)
    say("count_difference", worst)
    say("pass", int(runs["built"]["pass"]))
    say("agree", int(agree))

    # report the CPU of the clocked runs and of the model
    cpu = {case: results[case_folder][1] for case, case_folder in folders.items()}
    for case in model.CASES:
        say(f"{case}_cpu_s", cpu[case])
        say(f"{case}_cpu_per_period_ms", 1e3 * cpu[case] * PERIOD / runs[case]["stop_s"])
    say("model_cpu_s", model_cpu)
    return 0


if __name__ == "__main__":
    sys.exit(main())
