Crossings
=========

CI runs every bench at tt, ss_cold and ff_hot. The specification's ranges also cross in ways those three corners do not cover, so each block's shortest bench, and one chain window, was run once at four more corners. They are defined in ``crossings/crossings.toml``, which includes the sign-off configuration, and ``make crossings`` runs them. The figures below come from that run of 2026-12-20 (``build/crossings/spec/table.md`` and ``build/crossings_chain/spec/table.md``), on the schematic with estimated wire loads.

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
     - 2.50
     - 2.60
     - 2.80
     - 2.12
   * - CMR phase margin, 0.1 to 1 nF (deg)
     - at least 55
     - 61.4
     - 57.0
     - 60.5
     - 58.9
   * - Conveyor phase margin (deg)
     - at least 45
     - 73.8
     - 72.4
     - 74.0
     - 71.6
   * - Integrator phase margin (deg)
     - at least 45
     - 82.3
     - 80.4
     - 80.0
     - 84.7
   * - Start-up, both supply orders (us)
     - at most 500
     - 378.0
     - 347.0
     - 319.1
     - 496.9
   * - Conveyor input impedance at 5 kHz (kohm)
     - at most 10
     - 1.89
     - 2.50
     - 1.79
     - 2.70
   * - Input-referred noise (pA)
     - at most 300
     - 106.2
     - 107.7
     - 102.4
     - 114.3
   * - CMR test window less its reference, every sample (nA)
     - -30 to -10
     - -22.7 to -21.3
     - -22.7 to -21.5
     - -22.7 to -21.3
     - -23.4 to -22.1
   * - DAC offset, mean and 3 sigma (nA)
     - at most 0.9
     - 0.55
     - 0.47
     - 0.55
     - 0.47
   * - Chain error, +10 nA on the up-ramp (nA)
     - at most 1.5
     - 0.16
     - 0.23
     - 0.16
     - 0.16

Every row is met at every crossing. The start-up at ff devices with high passives (DVDD first, 10 us ramp) is the closest, 496.9 us against 500 us. There the CMR's PMOS output devices are the last to enter the 25 to 100 nA band, 250 us after the NMOS devices and 350 us after the electrodes have settled within 5 mV of VREF.

The chain windows at the crossings were run with gear integration at ``trtol=15``, before the clocked benches went back to trapezoidal integration (see the failure note "Bitstream change in mid-period"). Their conveyor currents by charge balance were 9.98, 9.96, 9.97 and 9.97 nA for the +10 nA input, and the bitstream changed in mid-period 7, 0, 11 and 1 times.
