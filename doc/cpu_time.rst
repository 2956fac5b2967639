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

CI_TABLE
