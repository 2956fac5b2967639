"""Model against one transistor window"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import blocks, errors  # noqa: E402
from model.command import note, report_cpu, report_parameters, run, say, start  # noqa: E402
from model.decks import SimulationError  # noqa: E402


def main():
    folder, runner, parameters = start()

    # block simulations that the window prediction reads
    # The window runs nominal devices, so the DAC's mismatch samples are left out.
    blocks.frontend(runner, parameters)
    blocks.dac(runner, parameters, samples=0)
    blocks.integrator(runner, parameters)
    report_parameters(parameters)

    # one transistor window, as the chain bench runs it
    note("transistor window, +10 nA on the up-ramp, as the chain bench runs it")
    figures, plan = blocks.window(runner)
    for name in ("reading_window_na", "input_window_na", "cmr_window_na", "bs_glitches"):
        if name not in figures:
            raise SimulationError(f"the chain measure printed no {name}")
        say(f"transistor_{name}", figures[name])
    faradaic = plan["window_ideal"] * 1e9
    if faradaic <= 0 or figures["cmr_window_na"] <= 0:
        raise SimulationError("the window run is not +10 nA on the up-ramp")

    # prediction corrected by the integrator step across the window
    first_edge, index = blocks.window_timing(os.path.join(folder, "window"), plan["window_open"])
    if plan.get("charged") not in (0.0, 1.0):
        raise SimulationError("the window run's plan does not say how the double layers start")
    predicted, mean_current = errors.window_prediction(parameters, first_edge, index, faradaic, 1,
                                                       charged=plan["charged"] == 1.0)
    say("predicted_window_na", predicted)
    say("predicted_sum_na", mean_current)
    say("difference_na", predicted - figures["input_window_na"])
    say("agreement_na", abs(predicted - figures["input_window_na"]))

    report_cpu(runner)
    return 0


if __name__ == "__main__":
    run(main)
