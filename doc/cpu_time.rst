CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time when the machine has a core for it. The clocked runs of the whole macro set the cost of CI: the chain runs four windows at each corner, one for each sign of the input current and of the scan, the overload bench two runs a corner, the bist bench three transients a corner and the agreement bench one window a corner.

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

Start, divider and time points
------------------------------

A chain run now starts with the double layers charged: the scan steps by the background's drop across the electrode at t = 0 and then ramps, which is the state of a triangle that has run for a while. The integrator starts at the comparator's threshold rather than at its rail, and the window opens at 50 us, once the front end has settled (``doc/failures.rst``), so a run simulates 323 periods in place of 579. The DEM divider is a counter in the sequencer's RTL, which removes six kit flip-flops (168 transistors) from every clocked period, and a bench source puts time-step corners after every comparator decision.

Copies of the tt chain deck cut to 40 us (51 periods), run side by side on 2026-12-21 while other simulations shared the machine, gave the counts below. The CPU includes the operating point and the start-up of the run. The first line is the netlist of commit 29047db.

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points a period
     - Iterations a period
     - CPU of the cut run
   * - DEM divider of six kit flip-flops
     - 59.7
     - 381
     - 130.8 s
   * - DEM divider in the sequencer's RTL
     - 60.1
     - 364
     - 89.6 s
   * - DEM divider in RTL, time points after each decision
     - 73.5
     - 372
     - 89.1 s

Over whole chain runs at tt with the double layers charged (342 periods, the same load), the corners after each decision added 23% time points, 3.6% iterations and 6% CPU a period.

Solver
------

ngspice solves with its default sparse solver unless a deck asks for KLU. Copies of the tt chain deck of the clean-clone run of commit 12e4934 (sign 1, slope 1, 387 periods), run side by side on 2026-12-22 with nothing else running, took the CPU below (``rusage all``). The matrix has 3,524 equations, and the loading of the devices takes about three quarters of the time with either solver.

.. list-table::
   :header-rows: 1

   * - Solver
     - Newton iterations
     - CPU of the run
   * - default sparse
     - 150,219
     - 517 s
   * - KLU
     - 150,043
     - 405 s

Both read 9.766 nA from the bits and 9.973 nA by charge balance, with no mid-period change of the bitstream. The chain, overload, bist and start-up decks, which hold the whole macro, now ask for KLU. The start-up deck's slowest case took 83 s with KLU against 122 s. The rejection, start-up with a fixed scan and open-electrode decks run the front end alone, where KLU gained nothing (26.5 against 25.6 s, 28.1 against 27.6 s, 10.0 against 10.1 s), and they keep the default. The noise bench keeps it as well, because KLU breaks ``.noise``.

Runs in CI
----------

The clean-clone run of ``.ci/run`` on commit 7bfc33a (2026-12-22, nothing else running, empty HOME, 8 cores), which carries the CMR's branch exchange, took 37.3 minutes of wall time and 249 CPU minutes (``/usr/bin/time -v``: 245.7 user, 3.1 system). The sign-off of sopfscvfront took 33.4 minutes for its rows and 3.1 minutes for its three planted faults, and that of the drawn CMR about 20 s. Read from the first and last file of each run folder, the slowest runs were 299 s for a chain window (ss_cold), 783 s for an overload run (ss_cold), 761 s for the bist bench's three transients at a corner, 613 s for the agreement's window, 69 s for a start-up case and 23 s for a rejection sample. Each is under a third of its ``minutes``. The exchange added eight switches to the front end and no run to CI. The tables below describe the run of commit c90a1dc.

Outside CI, ``make cmr_powerup`` costs about 19 s of CPU a sample (100 samples), and ``make exchange`` 18 to 23 s a run (18 runs).

The figures below are the wall times of each run in ``.ci/run`` on a clean clone of commit c90a1dc (2026-12-22, nothing else running, empty HOME, 8 cores), read from the first and last file written in each run folder under ``build/signoff/sopfscvfront/spec``. The whole ``.ci/run`` took 52.4 minutes of wall time and 359 CPU minutes (``/usr/bin/time -v``: 356.3 user, 2.5 system), against 57.3 minutes and 396 CPU minutes for commit 12e4934 and 82.8 minutes and 610 CPU minutes for commit 617a9ef. The sign-off of sopfscvfront took 48.6 minutes for its rows and 2.9 minutes for its three planted faults. The bist bench's three transients took 446 to 454 s of CPU each at ff_hot, 550 to 560 s at tt and 586 to 607 s at ss_cold, and the agreement's window 409 s at tt, 441 s at ss_cold and 330 s at ff_hot.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - tt
     - ss_cold
     - ff_hot
     - ``minutes``
   * - overload (about 1075 periods)
     - 2
     - 1105 to 1164 s
     - 1164 to 1194 s
     - 870 to 955 s
     - 60
   * - bist (three transients at once)
     - 1
     - 1002 s
     - 1078 s
     - 880 s
     - 54
   * - agreement (block simulations and one window)
     - 1
     - 755 s
     - 799 s
     - 633 s
     - 40
   * - chain (323 periods)
     - 4
     - 379 to 384 s
     - 420 to 423 s
     - 270 to 281 s
     - 22
   * - startup
     - 4
     - 76 to 112 s
     - 72 to 103 s
     - 73 to 104 s
     - 6
   * - startup_scan
     - 4
     - 70 to 98 s
     - 60 to 76 s
     - 59 to 70 s
     - default
   * - model (block simulations)
     - 1
     - 91 s
     - 83 s
     - 82 s
     - default
   * - rejection
     - 20 samples
     - 25 to 42 s
     - 26 to 36 s
     - 22 to 28 s
     - 3
   * - open_electrode (afe level)
     - 8
     - 9 to 18 s
     - 7 to 10 s
     - 7 to 8 s
     - default
   * - cmr_test, dac
     - 20 samples
     - under 15 s
     - under 15 s
     - under 15 s
     - default
   * - cmr_loop, conveyor_loop, integrator_loop, conveyor, noise
     - 1 to 3
     - under 22 s
     - under 14 s
     - under 14 s
     - default
   * - flow (no corners)
     - 1
     - 157 s
     -
     -
     - default

The chain's runs are 16% shorter than in the run of commit 12e4934 (323 periods in place of 387), and they took 20% less wall time at tt. KLU, which took 22% off a chain run with few other runs on the machine (Solver, above), showed no gain of that size in CI: a chain period took 1.11 s of ngspice's analysis CPU in this run, against 1.19 s with the default solver in the run of commit 12e4934 and 1.23 s in a clean-clone run of commit dfa1245, which carried the same decks as this one; the overload bench's six runs took 6,434 s, against 6,692 s and 7,217 s. The CPU of one run is not steady on this machine: the same 51-period copy of the tt chain deck took 35 s with one other run beside it and 49 to 50 s alone an hour later, and 55 to 57 s with eight at once. Figures of CPU from different hours therefore differ by up to about a third for reasons outside the decks, and the gains above are smaller than that spread in a whole CI run. ``minutes`` of each long bench is three times its slowest run above, so a machine a third slower stays within it. These values were set after the run. At 359 CPU minutes a 2-core machine would still need about three hours, against CI's 120 minutes, and the case stands in ``signoff/pending`` with what was tried.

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

The ``bist`` bench runs the model's three afe transients (about 55 s in all) and then the three transients of the whole macro of about 440 periods each at a corner, all three at once. In the sign-off run of commit efe8323, with every core busy, a transient took 758 to 773 s at tt (1.7 s a period), 709 to 751 s at ss_cold and 595 to 601 s at ff_hot, so the bench costs about 105 CPU minutes over the three corners. The error model's bench added its own transistor window of 579 periods at each corner (730 to 914 s) and about 80 s of block simulations, and its planted fault ran it again at every corner. That window is now the agreement bench's (the runs above). In the run of commit efe8323 the sign-off of sopfscvfront took 61.5 minutes of wall time on 8 cores before the planted faults, against CI's aim of 30 minutes, and the case stands in ``signoff/pending``. In that run the model and bist benches started about 35 minutes in, after the chain, rejection, loop and start-up runs, and listing them first in the configuration did not change that order, so their long transistor runs end the sign-off.
