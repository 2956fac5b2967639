"""Datasheet tables of the production test from the bist bench's printed counts"""

import argparse
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "model"))
import production_test as model  # noqa: E402

DECK = os.path.join(ROOT, "benches", "bist.sp")
CORNERS = ("tt", "ss_cold", "ff_hot")
CASE_NAMES = {"built": "as built", "itest_open": "ITEST open",
              "cmr_dead": "CMR output stage dead"}
SIDES = ("model", "transistors")
LINE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class TablesError(RuntimeError):
    pass


def spice_number(text):
    """A SPICE number with its scale suffix: 200n, 100meg, 1e-7."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?",
                         text.lower())
    if not found:
        raise TablesError(f"'{text}' is not a SPICE number")
    return float(found.group(1)) * SUFFIX.get(found.group(2), 1.0)


def itest_source(deck_text):
    """The bench's ITEST current and the node its parallel resistance returns to."""
    elements = {}
    for line in deck_text.splitlines():
        words = line.split()
        if words and words[0].lower() in ("iitest", "ritest"):
            if words[0].lower() in elements:
                raise TablesError(f"the deck sets {words[0]} twice")
            elements[words[0].lower()] = [word.upper() for word in words[1:3]] + words[3:4]
    if sorted(elements) != ["iitest", "ritest"]:
        raise TablesError("the deck's ITEST source is not iitest with ritest")
    current, resistor = elements["iitest"], elements["ritest"]
    if len(current) != 3 or len(resistor) != 3 or current[1] != "ITEST" or "ITEST" not in resistor[:2]:
        raise TablesError("the deck's iitest does not feed ITEST or ritest does not reach it")
    other = resistor[0] if resistor[1] == "ITEST" else resistor[1]
    return {"from": current[0], "current_a": spice_number(current[2]),
            "returns_to": "VSS" if other == "0" else other, "ohm": spice_number(resistor[2])}


def source_text(source):
    """The ITEST source in words, with the current its resistance adds to the pin."""
    ohm = f"{source['ohm'] / 1e6:g} Mohm"
    if source["returns_to"] == "VSS":
        effect = f"which takes V(ITEST) / {ohm} from the pin"
    else:
        effect = f"which adds ({source['returns_to']} - V(ITEST)) / {ohm} to the pin"
    return (f"{source['current_a'] * 1e9:g} nA from {source['from']} with {ohm} from "
            f"{source['returns_to']} to ITEST, {effect}")


def read_log(path):
    """Window counts and verdicts of both sides from one bist run's printed figures."""
    try:
        with open(path, errors="replace") as handle:
            text = handle.read()
    except OSError as error:
        raise TablesError(f"cannot read {path}: {error}") from error
    printed = {}
    for name, value in LINE.findall(text):
        if name in printed:
            raise TablesError(f"{path} prints {name} twice")
        printed[name] = value
    run = {}
    for side, prefix in (("transistors", ""), ("model", "model_")):
        for case in model.CASES:
            names = [f"{prefix}{case}_{state}" for state in model.STATES] + [f"{prefix}{case}_pass"]
            values = []
            for name in names:
                if name not in printed:
                    raise TablesError(f"{path} prints no {name}")
                if not re.fullmatch(r"\d+", printed[name]):
                    raise TablesError(f"{path}: {name} = {printed[name]} is not a count")
                values.append(int(printed[name]))
            if values[4] not in (0, 1):
                raise TablesError(f"{path}: {names[4]} = {values[4]} is not a verdict")
            run[(side, case)] = {"counts": dict(zip(model.STATES, values[:4])),
                                 "pass": bool(values[4])}
    return run


def fewest(rooms):
    """The smallest room of (room, corner) pairs, and every corner that has it, in order."""
    least = min(room for room, _ in rooms)
    corners = []
    for room, corner in rooms:
        if room == least and corner not in corners:
            corners.append(corner)
    return least, corners


def good_margin(runs, thresholds, side):
    """Fewest ones from a good chip's step to the nearer bound, and the corners."""
    rooms = []
    for corner in CORNERS:
        diff, cm = model.steps(runs[corner][(side, "built")]["counts"])
        rooms.append((min(diff - thresholds["DIFF_MIN"], thresholds["DIFF_MAX"] - diff,
                          cm - thresholds["CM_MIN"], thresholds["CM_MAX"] - cm), corner))
    return fewest(rooms)


def fault_band(runs, thresholds, case):
    """Range of the step that fails a fault, and its fewest ones past the bound."""
    index, bound, sign = {"itest_open": (0, "DIFF_MIN", -1), "cmr_dead": (1, "CM_MAX", 1)}[case]
    values = [(model.steps(runs[corner][(side, case)]["counts"])[index], corner)
              for corner in CORNERS for side in SIDES]
    low, high = min(value for value, _ in values), max(value for value, _ in values)
    room, corners = fewest([(sign * (value - thresholds[bound]), corner) for value, corner in values])
    return {"low": low, "high": high, "room": room, "corners": corners, "bound": bound}


def signed(value):
    return f"{value:+d}" if value else "0"


def step_range(band):
    if band["low"] == band["high"]:
        return signed(band["low"])
    return f"{signed(band['low'])} to {signed(band['high'])}"


def places(corners):
    if len(corners) == len(CORNERS):
        return "at every corner"
    return "at " + " and ".join(corners)


def summary(runs, thresholds, source):
    """The sentences of the datasheet that state the guard bands."""
    model_room, model_corners = good_margin(runs, thresholds, "model")
    chip_room, chip_corners = good_margin(runs, thresholds, "transistors")
    open_band = fault_band(runs, thresholds, "itest_open")
    dead_band = fault_band(runs, thresholds, "cmr_dead")
    for room, what in ((model_room, "the model's step of a good chip"),
                       (chip_room, "the transistors' step of a good chip"),
                       (open_band["room"], "the ITEST-open step"),
                       (dead_band["room"], "the dead-CMR step")):
        if room <= 0:
            raise TablesError(f"{what} does not clear its bound ({room} ones)")
    return (f"With the ITEST source of the bist bench ({source_text(source)}), each bound lies "
            f"at least {model_room} ones from the model's step of a good chip (fewest "
            f"{places(model_corners)}) and at least {chip_room} from the transistors' (fewest "
            f"{places(chip_corners)}). A chip with ITEST open has a differential step of "
            f"{step_range(open_band)}, at least {open_band['room']} ones below DIFF_MIN (fewest "
            f"{places(open_band['corners'])}), and a chip whose CMR gives no output current has a "
            f"common-mode step of {step_range(dead_band)}, at least {dead_band['room']} ones above "
            f"CM_MAX (fewest {places(dead_band['corners'])}). One one is 1.56 nA in a 64-bit "
            "window.")


def verdict(entry):
    return "PASS" if entry["pass"] else "FAIL"


def with_model(value, model_value):
    return str(value) if value == model_value else f"{value} ({model_value})"


def steps_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Case", "     - Differential step", "     - Common-mode step",
             "     - Verdict"]
    for corner in CORNERS:
        for case in model.CASES:
            chip, predicted = (runs[corner][("transistors", case)], runs[corner][("model", case)])
            chip_steps, model_steps = model.steps(chip["counts"]), model.steps(predicted["counts"])
            lines += [f"   * - {corner}", f"     - {CASE_NAMES[case]}"]
            lines += [f"     - {with_model(signed(a), signed(b))}"
                      for a, b in zip(chip_steps, model_steps)]
            lines += [f"     - {with_model(verdict(chip), verdict(predicted))}"]
    return "\n".join(lines) + "\n"


def counts_table(runs):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Corner", "     - Case", "     - Zero", "     - Differential",
             "     - Common-mode reference", "     - Common mode", "     - Verdict"]
    for corner in CORNERS:
        for case in model.CASES:
            chip, predicted = (runs[corner][("transistors", case)], runs[corner][("model", case)])
            lines += [f"   * - {corner}", f"     - {CASE_NAMES[case]}"]
            lines += [f"     - {with_model(chip['counts'][state], predicted['counts'][state])}"
                      for state in model.STATES]
            lines += [f"     - {with_model(verdict(chip), verdict(predicted))}"]
    return "\n".join(lines) + "\n"


def agreement_text(runs):
    """How far the transistor runs lie from the model's counts and verdicts."""
    worst, differing = 0, 0
    for corner in CORNERS:
        for case in model.CASES:
            chip, predicted = (runs[corner][("transistors", case)], runs[corner][("model", case)])
            worst = max([worst] + [abs(chip["counts"][state] - predicted["counts"][state])
                                   for state in model.STATES])
            differing += chip["pass"] != predicted["pass"]
    verdicts = ("Every verdict equals the model's" if differing == 0 else
                f"{differing} of {len(CORNERS) * len(model.CASES)} verdicts "
                f"{'differs' if differing == 1 else 'differ'} from the model's")
    return f"{verdicts}, and no count differs from the model's by more than {worst}."


def read_runs(pairs):
    """The run of each corner from CORNER=LOG arguments, every corner once."""
    runs = {}
    for pair in pairs:
        corner, _, path = pair.partition("=")
        if corner not in CORNERS or not path:
            raise TablesError(f"'{pair}' is not CORNER=LOG with CORNER one of {', '.join(CORNERS)}")
        if corner in runs:
            raise TablesError(f"{corner} is given twice")
        runs[corner] = read_log(path)
    missing = [corner for corner in CORNERS if corner not in runs]
    if missing:
        raise TablesError("no run for " + ", ".join(missing))
    return runs


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", nargs="+", help="CORNER=run.log of the bist bench, every corner")
    parser.add_argument("--out", required=True, help="folder of the reStructuredText files")
    parser.add_argument("--run", required=True, help="the run that printed the counts")
    args = parser.parse_args()
    try:
        runs = read_runs(args.logs)
        thresholds = model.read_thresholds()
        with open(DECK) as handle:
            source = itest_source(handle.read())
        text = summary(runs, thresholds, source)
    except (OSError, TablesError, model.ModelError) as error:
        raise SystemExit(f"production tables: {error}")
    head = f".. Generated by scripts/production_tables.py from {args.run}. Do not edit.\n\n"
    files = {"production_steps.rst": (
                 text + "\n\nThe steps at every corner from the same runs, the transistors' with "
                 "the model's in parentheses where they differ:\n\n" + steps_table(runs)),
             "production_counts.rst": (
                 f"The window counts of the transistor runs at every corner from {args.run}, with "
                 "the model's in parentheses where they differ. " + agreement_text(runs) + "\n\n"
                 + counts_table(runs))}
    for name, body in files.items():
        with open(os.path.join(args.out, name), "w") as handle:
            handle.write(head + body)
    print(f"production tables: {', '.join(files)} written to {args.out}")


if __name__ == "__main__":
    sys.exit(main())
