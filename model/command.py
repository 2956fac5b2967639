"""Command bench helpers"""

import os
import sys

from model import blocks
from model.decks import Runner, SimulationError

FAILURES = (SimulationError, blocks.ParameterError, blocks.measure.MeasureError, KeyError,
            ValueError)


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


def start():
    """Run folder, a deck runner and an empty parameter set for a command bench."""
    folder, header, netlist, corner = environment()
    note(f"block simulations at {corner}")
    return folder, Runner(folder, header, netlist), blocks.Parameters()


def report_parameters(parameters):
    for name in sorted(parameters):
        say(f"param_{name}", parameters[name])


def report_cpu(runner):
    for name, seconds in runner.cpu_seconds.items():
        say(f"cpu_{name}_s", seconds)


def run(main):
    """Exit with main's code, or 1 with the reason when a simulation or parameter failed."""
    try:
        sys.exit(main())
    except FAILURES as error:
        note(f"failed: {error}")
        sys.exit(1)
