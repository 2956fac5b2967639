"""Error model command bench"""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import blocks, errors  # noqa: E402
from model.command import note, report_cpu, report_parameters, run, say, start  # noqa: E402


def main():
    folder, runner, parameters = start()

    # block simulations at the corner
    blocks.frontend(runner, parameters)
    frequency, density = blocks.noise(runner, parameters)
    blocks.dac(runner, parameters)
    blocks.integrator(runner, parameters)
    report_parameters(parameters)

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

    report_cpu(runner)
    return 0


if __name__ == "__main__":
    run(main)
