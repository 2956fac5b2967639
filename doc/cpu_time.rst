CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time. The chain sets the length of CI: it runs four windows at each corner, one for each sign of the input current and of the scan, and each run simulates about 579 clock periods.

Cost of a clock period
----------------------

Time points and Newton iterations are counts, so they do not depend on the load of the machine. They were read with ``rusage all`` from copies of the tt chain deck cut to 40 us (51 periods), on the final netlist, with the kit's start-up file of a signoff run folder. The first line is the figure of the earlier landing (a 1.8 ms run of four windows), from its review.

.. list-table::
   :header-rows: 1

   * - Deck
     - Integration
     - Time points a period
     - Iterations a period
   * - earlier landing, 1.8 ms
     - trapezoidal, default bound
     - 95
     - 520
   * - one window a run
     - trapezoidal, default bound
     - 95
     - 544
   * - one window a run
     - gear, ``trtol=15``
     - 94
     - 583
   * - one window a run
     - gear, ``trtol=30``
     - 62
     - 406
   * - one window a run (as built)
     - trapezoidal, ``trtol=15``
     - 60
     - 378

The looser bound cuts the iterations of a period by 31%. Over a whole 452 us window at tt it moved the conveyor current (by charge balance) by 0.05 nA. The one-window runs carry more devices than the earlier landing (24 DEM switches, a divide-by-64 of six flip-flops, the test branch), which the counts above include. Gear integration was tried against the mid-period flips of the bitstream and not kept (``doc/failures.rst``).

Runs in CI
----------

The figures below are the times of each run in ``.ci/run`` on a clean clone of commit 10f9794 (2026-12-21, 28.1 minutes of wall time on 8 cores). The chain's come from ngspice's own analysis time, the others from the times of the files in each run folder under ``build/signoff/sopfscvfront/spec``. ``minutes`` in ``signoff/sopfscvfront.toml`` is about three times the slowest run of each long bench: 35 for the chain, 25 for the overload, 16 for the open electrode, 7 for the start-up and 1 for a rejection sample.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - tt
     - ss_cold
     - ff_hot
   * - chain
     - 4
     - 645 to 685 s
     - 659 to 688 s
     - 492 to 531 s
   * - overload
     - 1
     - 492 s
     - 464 s
     - 333 s
   * - open_electrode
     - 1
     - 281 s
     - 232 s
     - 200 s
   * - startup
     - 4
     - 68 to 117 s
     - 81 to 108 s
     - 78 to 117 s
   * - rejection
     - 20 samples
     - 12 to 16 s
     - 10 to 14 s
     - 10 to 15 s
   * - cmr_test, dac
     - 20 samples
     - under 4 s
     - under 4 s
     - under 4 s
   * - cmr_loop, conveyor_loop, integrator_loop, conveyor, noise
     - 1 to 3
     - under 10 s
     - under 10 s
     - under 10 s

The chain ran 579 periods at 0.85 to 1.2 s a period, with every core busy. That is more than the 0.71 s a period that the earlier landing's review measured on an idle 2.0 GHz machine, although the iterations a period fell by 27%, because every core ran a simulation at once. Its 12 runs now run side by side in four windows a corner, so a whole run took 28 minutes where the earlier four-window chain had timed out. The sum of all runs is about 190 CPU minutes, so a 2-core machine would need about 100 minutes, close to CI's 120.
