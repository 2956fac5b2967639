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

