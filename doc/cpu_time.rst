CPU time
========

Every ngspice run uses one thread, so the wall time of a run is its CPU time. The figures below are the times of each run in one whole ``signoff run signoff/sopfscvfront.toml`` on an 8-core machine on 2026-12-20, read from the run folders under ``build/signoff/sopfscvfront/spec``. That run took 24.6 minutes of wall time and 82 CPU minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs at each corner
     - tt
     - ss_cold
     - ff_hot
   * - chain
     - 1
     - 20.2 min
     - 21.2 min
     - 23.5 min
   * - rejection
     - 20 samples
     - 7 to 11 s each
     - 7 to 11 s each
     - 7 to 10 s each
   * - startup
     - 4
     - 29 to 48 s each
     - 30 to 47 s each
     - 30 to 45 s each
   * - cmr_loop
     - 3
     - 4 to 5 s each
     - 4 to 5 s each
     - 4 to 5 s each
   * - conveyor_loop
     - 3
     - 2 s each
     - 2 s each
     - 2 s each
   * - integrator_loop, conveyor, noise
     - 1 each
     - 2 to 5 s
     - 1 to 5 s
     - 1 to 4 s

The chain runs 2,300 clock periods (1.8 ms) at about 0.5 s a period, and sets the length of CI. Its ``minutes`` is 40, about 1.7 times the slowest corner. The rejection bench's ``minutes`` is 2, about 11 times its slowest sample. On a 2-core machine the three chain corners cannot all run at once, and a whole run takes about 45 minutes.
