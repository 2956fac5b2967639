Crossings
=========

CI runs every bench at tt, ss_cold and ff_hot. The specification's ranges also cross in ways those three corners do not cover, so each block's shortest bench, and one chain window, was run once at four more corners. They are defined in ``crossings/crossings.toml``, which includes the sign-off configuration, and ``make crossings`` runs them. The figures below come from that run on 2026-12-21 at commit cecd598 (``build/crossings/spec/values.csv`` and ``build/crossings_chain/spec/values.csv``), with the rejection amplifier extracted from its layout and every other block on its schematic with estimated wire loads. The chain window was run again on its own after the first run was stopped, from the same netlists.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - AVDD
     - DVDD
     - Temperature
     - Resistors and capacitors
   * - slow_cold_nominal_passives
     - ss
     - 3.0 V
     - 1.62 V
     - 0 C
     - typical
   * - fast_hot_low_supply
     - ff
     - 3.0 V
     - 1.62 V
     - 70 C
     - low
   * - slow_devices_low_passives
     - ss
     - 3.0 V
     - 1.62 V
     - 0 C
     - low
   * - fast_devices_high_passives
     - ff
     - 3.6 V
     - 1.98 V
     - 70 C
     - high

The commands were:

.. code-block:: sh

   signoff sim crossings/crossings.toml cmr_loop conveyor_loop integrator_loop conveyor noise \
     cmr_test dac startup rejection --corner CORNERS -j 4 --out build/crossings
   signoff sim crossings/crossings.toml chain --corner CORNERS --at sign=1 --at slope=1 \
     -j 4 --out build/crossings_chain

where CORNERS is the four names above, separated by commas.

Results
-------

Each cell gives the worst figure of the row at that corner. Rows with mismatch give mean plus 3 sigma of 20 samples.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - slow_cold_nominal_passives
     - fast_hot_low_supply
     - slow_devices_low_passives
     - fast_devices_high_passives
   * - Rejection, mean and 3 sigma (nA)
     - at most 3
     - 2.26
     - 2.38
     - 2.57
     - 1.89
   * - CMR phase margin, 0.1 to 1 nF (deg)
     - at least 55
     - 58.8
     - 54.7
     - 58.5
     - 55.5
   * - Conveyor phase margin (deg)
     - at least 45
     - 73.7
     - 72.3
     - 73.9
     - 71.4
   * - Integrator phase margin (deg)
     - at least 45
     - 81.7
     - 79.8
     - 79.5
     - 84.1
   * - Start-up, both supply orders (us)
     - at most 500
     - 265.3
     - 270.2
     - 246.2
     - 338.3
   * - Conveyor input impedance at 5 kHz (kohm)
     - at most 10
     - 1.89
     - 2.50
     - 1.79
     - 2.70
   * - Input-referred noise (pA)
     - at most 300
     - 106.2
     - 107.8
     - 102.4
     - 114.4
   * - CMR test window less its reference, every sample (nA)
     - -30 to -10
     - -22.5 to -21.3
     - -22.6 to -21.5
     - -22.5 to -21.3
     - -23.2 to -22.1
   * - DAC offset, mean and 3 sigma (nA)
     - at most 0.9
     - 0.55
     - 0.47
     - 0.55
     - 0.47
   * - Chain error, +10 nA on the up-ramp (nA)
     - at most 1.5
     - 0.55
     - 0.23
     - 0.55
     - 0.16

The table describes the design before the CMR's branch exchange. In it one row missed at one crossing: at fast_hot_low_supply the CMR's phase margin with 100 pF electrodes was 54.7 degrees against 55 (failure note "CMR margin at the fast, hot, low-supply crossing"). With the exchange and the output stage sized for the loop, ``signoff sim crossings/crossings.toml cmr_loop`` at the four crossings on the netlists and layout of commit 7bfc33a (CMR extracted) reads at least 65.1 degrees (fast_hot_low_supply, 100 pF), 66.6 at fast_devices_high_passives, 68.4 at slow_devices_low_passives and 69.2 at slow_cold_nominal_passives. The other rows of the table were not run again on that commit. The start-up at ff devices with high passives, which read 496.9 us on the schematic and 505.8 us with the CMR first extracted, now settles in 338.3 us, because VREF's divider was halved (failure note "Start-up at a crossing with the CMR drawn"). Every other row is met at every crossing.

The chain windows at the crossings were run with trapezoidal integration at ``trtol=15``, as in CI. Their conveyor currents by charge balance were 10.36, 9.92, 10.53 and 9.86 nA for the +10 nA input, and the bitstream changed in mid-period 7, 1, 4 and 1 times.

After the sequencer was placed in the macro (its RTL in a ``d_cosim`` instance, driving the test switches), the start-up bench alone was run again at the four crossings on 2026-12-21, at commit 0ec8f4d, with ``signoff sim crossings/crossings.toml startup --corner ... -j 2``. The worst settling times were 265.3, 270.2, 246.1 and 338.3 us, within 0.1 us of the table above. The other benches were not run again at the crossings.
