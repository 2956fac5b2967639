Chain over mismatch
===================

The chain rows run nominal devices, so the spread of the parts that set a reading untrimmed (the DAC's full scale and offset, the conveyor's mirrors after DEM, the CMR's split) reaches them only through each block's own mismatch row. This record runs the whole macro over device mismatch at tt, with the rejection amplifier extracted from its layout and every other block on its schematic with estimated wire loads.

``crossings/chain_mismatch.toml`` includes the sign-off configuration and adds the row ``chain_mismatch``: the chain's ``error_na`` for each of 10 mismatch samples, at most 1.5 nA. ``make chain_mismatch`` runs two windows, +10 nA on the up-ramp (sign = 1, slope = 1) and -10 nA on the down-ramp (sign = -1, slope = -1), each as the nominal run and 10 samples with fixed seeds, on 4 cores. The logs go to ``build/chain_mismatch.log`` and the figures to ``build/chain_mismatch_up/spec/values.csv`` and ``build/chain_mismatch_down/spec/values.csv``. Each window runs 11 chain transients of 5 to 13 minutes each, about 2 to 4 CPU hours for the record.

Results
-------

The +10 nA up-ramp window (first table) ran on commit 07b21ab (2026-12-21, ``make chain_mismatch``, its first half) with other simulations sharing the machine. Each run took 540 to 780 s. The -10 nA down-ramp window ran on commit 2f7aa7f (2026-12-22, the second command of ``make chain_mismatch``), whose netlists and chain deck are those of 07b21ab, with 6 runs at once and nothing else running. Each run took 297 to 329 s.

.. list-table::
   :header-rows: 1

   * - Run
     - Reading (nA)
     - Conveyor current by charge balance (nA)
     - Error (nA)
     - ``bs_glitches``
   * - nominal
     - 9.766
     - 9.973
     - 0.234
     - 0
   * - sample 1
     - 10.156
     - 10.550
     - 0.156
     - 0
   * - sample 2
     - 10.156
     - 10.202
     - 0.156
     - 0
   * - sample 3
     - 10.156
     - 9.819
     - 0.156
     - 1
   * - sample 4
     - 9.766
     - 9.525
     - 0.234
     - 1
   * - sample 5
     - 10.938
     - 10.497
     - 0.938
     - 0
   * - sample 6
     - none
     - none
     - none
     -
   * - sample 7
     - 10.156
     - 10.000
     - 0.156
     - 0
   * - sample 8
     - 9.375
     - 9.470
     - 0.625
     - 0
   * - sample 9
     - 10.156
     - 9.820
     - 0.156
     - 0
   * - sample 10
     - 9.766
     - 9.597
     - 0.234
     - 0

Over the nine samples with a reading, the conveyor current by charge balance averaged 9.94 nA with 0.40 nA sigma, and the worst error was 0.94 nA (sample 5), within 1.5 nA. Sample 6 gave no reading. Its CMR output devices sat at about 206 nA from the operating point, the second quiescent state of the class-AB control that ``signoff/pending`` lists as ``cmr_second_state``, so the quiescent guard failed the run. The row therefore reads "not measured" for this window, a listed miss.

The down-ramp window (second table):

.. list-table::
   :header-rows: 1

   * - Run
     - Reading (nA)
     - Conveyor current by charge balance (nA)
     - Error (nA)
     - ``bs_glitches``
   * - nominal
     - -10.156
     - -9.848
     - 0.156
     - 0
   * - sample 1
     - -9.375
     - -9.372
     - 0.625
     - 0
   * - sample 2
     - -9.766
     - -9.917
     - 0.234
     - 0
   * - sample 3
     - -10.156
     - -10.191
     - 0.156
     - 0
   * - sample 4
     - -10.547
     - -10.274
     - 0.547
     - 0
   * - sample 5
     - -10.156
     - -10.155
     - 0.156
     - 0
   * - sample 6
     - none
     - none
     - none
     -
   * - sample 7
     - -8.984
     - -9.385
     - 1.016
     - 0
   * - sample 8
     - -10.156
     - -10.326
     - 0.156
     - 0
   * - sample 9
     - -9.375
     - -9.326
     - 0.625
     - 0
   * - sample 10
     - -10.156
     - -9.868
     - 0.156
     - 0

Over the nine samples with a reading, the conveyor current by charge balance averaged -9.87 nA with 0.41 nA sigma, and the worst error was 1.02 nA (sample 7), within 1.5 nA. Sample 6 sat in the CMR's second state again (206 nA) and gave no reading. Both windows spread about 0.4 nA sigma, more than the DAC's full scale (0.2 nA sigma of 50 nA, 0.04 nA on a 10 nA reading) explains, so the front end's split and offsets carry most of it. Three sigma of the conveyor current over mismatch is therefore about 1.2 nA, which leaves about 0.3 nA of the 1.5 nA limit for the mean error and the window's quantization.
