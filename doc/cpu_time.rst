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
   * - one window a run, schematic CMR
     - trapezoidal, ``trtol=15``
     - 60
     - 378
   * - one window a run, extracted CMR (as built)
     - trapezoidal, ``trtol=15``
     - 59.5
     - 378

The last line was read from the tt chain deck of the CI run on commit cecd598, cut to 40 us in the same way. The looser bound cuts the iterations of a period by 31%. Over a whole 452 us window at tt it moved the conveyor current (by charge balance) by 0.05 nA. The one-window runs carry more devices than the earlier landing (24 DEM switches, a divide-by-64 of six flip-flops, the test branch), which the counts above include. Gear integration was tried against the mid-period flips of the bitstream and not kept (``doc/failures.rst``).

Runs in CI
----------

The figures below are the times of each run in ``.ci/run`` on a clean clone of commit cecd598 (2026-12-21, 38.8 minutes of wall time on 8 cores), with the rejection amplifier extracted. They are the times of the files in each run folder under ``build/signoff/sopfscvfront/spec``. ``minutes`` in ``signoff/sopfscvfront.toml`` is about three times the slowest run of each long bench in the CI run before it, on commit 331f0da, which had the same netlists but for VREF's divider: 44 for the chain, 34 for the overload, 19 for the open electrode, 9 for the start-up and 3 for a rejection sample. In that run three rejection samples out of 60 took longer than the 1 minute then allowed, so it ended SIGNOFF FAIL.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - tt
     - ss_cold
     - ff_hot
   * - chain
     - 4
     - 873 to 908 s
     - 806 to 911 s
     - 636 to 660 s
   * - overload
     - 1
     - 741 s
     - 684 s
     - 560 s
   * - open_electrode
     - 1
     - 395 s
     - 354 s
     - 325 s
   * - startup
     - 4
     - 76 to 116 s
     - 79 to 152 s
     - 103 to 179 s
   * - rejection
     - 20 samples
     - 14 to 27 s
     - 14 to 19 s
     - 16 to 20 s
   * - cmr_test, dac
     - 20 samples
     - under 6 s
     - under 6 s
     - under 6 s
   * - cmr_loop, conveyor_loop, integrator_loop, conveyor, noise
     - 1 to 3
     - under 21 s
     - under 13 s
     - under 13 s

The extracted CMR leaves the chain's time points and iterations a period unchanged, but it carries 162 transistors and 164 resistor segments where the schematic has 55 devices, many of them with ``m``, so every iteration costs more. The chain ran 579 periods at 1.1 to 1.6 s a period with every core busy, against 0.85 to 1.2 s with the schematic CMR (commit 10f9794, 28.1 minutes of wall time), and a rejection sample took about 2.3 times as long. The sum of all runs is about 260 CPU minutes, against about 190 before, so a 2-core machine would need about 130 minutes, over CI's 120.

The sequencer
-------------

The sequencer runs in every deck of the macro, in a ``d_cosim`` instance with bridges and five kit buffers. It leaves a chain period's cost unchanged. Copies of the tt chain deck cut to 40 us (51 periods), run side by side on the same machine, gave the counts below. The line without the sequencer is the deck of commit 06272fb.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points a period
     - Iterations a period
     - CPU a period
   * - without the sequencer
     - 56.5
     - 379
     - 1.31 s
   * - with the sequencer in reset
     - 56.5
     - 380
     - 1.25 s

ngspice lowers ``trtol`` to 1 for the whole circuit once it holds an XSPICE device, which would undo the chain's looser bound, so every deck of the macro sets ``xtrtol`` to its own ``trtol``.

The ``bist`` bench runs the model's three afe transients (about 55 s in all) and then the three transients of the whole macro of about 440 periods each at a corner, all three at once. In the sign-off run of commit efe8323, with every core busy, a transient took 758 to 773 s at tt (1.7 s a period), 709 to 751 s at ss_cold and 595 to 601 s at ff_hot, so the bench costs about 105 CPU minutes over the three corners. The error model's bench adds its own transistor window of 579 periods at each corner (730 to 914 s) and about 80 s of block simulations, and its planted fault runs it again at every corner. The sign-off of sopfscvfront then took 61.5 minutes of wall time on 8 cores before the planted faults, against CI's aim of 30 minutes, and the case stands in ``signoff/pending``. In that run the model and bist benches started about 35 minutes in, after the chain, rejection, loop and start-up runs, and listing them first in the configuration did not change that order, so their long transistor runs end the sign-off.
