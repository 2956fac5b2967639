"""Error model command bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import blocks, errors  # noqa: E402
from model.decks import Runner, SimulationError  # noqa: E402

measure = blocks.measure


def say(name, value):
    print(f"{name} = {value:.8g}", flush=True)


def note(text):
    print(f"model: {text}", flush=True)


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("not set: " + ", ".join(missing))
    return [os.environ[name] for name in names]


def main():
    folder, header, netlist, corner = environment()
    runner = Runner(folder, header, netlist)
    parameters = blocks.Parameters()

    # block simulations at the corner
    note(f"block simulations at {corner}")
    blocks.frontend(runner, parameters)
    frequency, density = blocks.noise(runner, parameters)
    blocks.dac(runner, parameters)
    blocks.integrator(runner, parameters)
    for name in sorted(parameters):
        say(f"param_{name}", parameters[name])

    # figures of the model alone
    note("noise enters as seeded samples of the .noise estimate of the continuous-time path")
    say("sndr_db", errors.model_sndr(parameters, frequency, density))
    with open(os.path.join(folder, "sndr_sweep.csv"), "w") as handle:
        handle.write("level_dbfs,sndr_db\n")
        for level, sndr in errors.sndr_sweep(parameters, frequency, density):
            handle.write(f"{level:g},{sndr:.4f}\n")
    note("SNDR against input level written to sndr_sweep.csv")
    margin, full_scale, integrator, mean, case = errors.overload_margin(parameters)
    note(f"overload margin set by {case}")
    say("overload_full_scale_pct", full_scale)
    say("overload_integrator_pct", integrator)
    say("overload_sum_na", mean)
    say("overload_margin_pct", margin)

    # one transistor window against the model's prediction
    note("transistor window, +10 nA on the up-ramp, as the chain bench runs it")
    figures, plan = blocks.window(runner)
    for name in ("reading_window_na", "input_window_na", "cmr_window_na", "bs_glitches"):
        if name not in figures:
            raise SimulationError(f"the chain measure printed no {name}")
        say(f"transistor_{name}", figures[name])
    faradaic = plan["window_ideal"] * 1e9
    if faradaic <= 0 or figures["cmr_window_na"] <= 0:
        raise SimulationError("the window run is not +10 nA on the up-ramp")
    first_edge, index = blocks.window_timing(os.path.join(folder, "window"), plan["window_open"])
    predicted, mean_current = errors.window_prediction(parameters, first_edge, index, faradaic, 1)
    say("predicted_window_na", predicted)
    say("predicted_sum_na", mean_current)
    say("difference_na", predicted - figures["input_window_na"])
    say("agreement_na", abs(predicted - figures["input_window_na"]))

    for name, seconds in runner.cpu_seconds.items():
        say(f"cpu_{name}_s", seconds)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, blocks.ParameterError, measure.MeasureError, KeyError,
            ValueError) as error:
        note(f"failed: {error}")
        sys.exit(1)
