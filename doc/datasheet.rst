sopfscvfront datasheet
======================

sopfscvfront is a current front end for fast-scan cyclic voltammetry on SKY130, delivered as a hard macro. It reads the faradaic current of a carbon-fiber electrode scanned at 300 V/s, cancels the 300 nA double-layer background against a replica electrode before any gain, and returns a first-order delta-sigma bitstream at 1.28 MHz. The analog front end runs on AVDD (3.0 to 3.6 V, g5v0d10v5 devices) and the modulator and the test logic on DVDD (1.62 to 1.98 V). A production-test sequencer inside the macro injects test currents and raises a pass or fail verdict in 300 us.

The design follows Ying et al., "A 26.5 pArms Neurotransmitter Front-End With Class-AB Background Subtraction" (Sections II and III). A class-AB common-mode rejection amplifier (CMR) holds both working electrodes at VREF and supplies their shared background push-pull, so only their difference enters a translinear class-AB current conveyor. The conveyor copies that difference into the summing node of a current-mode modulator: a two-stage Miller integrator with 1 pF, a StrongARM comparator on the rising edge of CLK, and a single-bit +-50 nA DAC updated on the falling edge.

Block diagram
-------------

::

    RE --Rs--Cdl-- WE1 --+-- CMR OUT1             CMR: senses (WE1+WE2)/2 - VREF,
                         +-- conveyor X1 --+           drives both outputs alike
    RE --Rs--Cdl-- WE2 --+-- CMR OUT2      |
                         +-- conveyor X2 --+
                                           v  I_X1 - I_X2
      DAC (+-50 nA) ------------------>  SUM --> OTA + Cint --> StrongARM (CLK rise)
           ^                                                       |
           +------------- DFF (CLK fall) <-------------------------+--> BS
                                                                   |
      injector (ITEST) --> WE1, WE2    CMR test branch --> SUM     +--> sequencer --> DONE, PASS
           ^                                ^                                |
           +--------------------------------+------ TEST_DIFF, TEST_CM, TEST_CMR

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Type
     - Function
   * - AVDD
     - supply
     - 3.0 to 3.6 V, front end
   * - DVDD
     - supply
     - 1.62 to 1.98 V, modulator and sequencer
   * - VSS
     - ground
     -
   * - WE1, WE2
     - analog
     - sensing and replica working electrodes, held at VREF
   * - VREF
     - analog output
     - AVDD/2 for your scan generator, no load allowed
   * - IBA, IBD
     - bias input
     - 1 uA into each pin
   * - ITEST
     - bias input
     - 200 nA into the pin, the test current reference
   * - CLK
     - digital input
     - 1.28 MHz
   * - RST_N
     - digital input
     - sequencer reset, active low
   * - START
     - digital input
     - a rising edge starts the production test
   * - BS
     - digital output
     - bitstream, valid from one falling edge of CLK to the next
   * - DONE
     - digital output
     - the production test has finished
   * - PASS
     - digital output
     - verdict of the production test, valid while DONE is high

Normal operation
----------------

You connect the sensing electrode to WE1 and the replica electrode to WE2, and scan the shared solution node (RE) with your triangle, 1.4 V peak to peak about AVDD/2 at up to 300 V/s. The macro holds WE1 and WE2 at VREF, so the electrode sees the scan across its double layer. VREF is AVDD/2 from an internal divider, and it is an output for your scan generator that must not be loaded.

Supply AVDD and DVDD in either order. Feed 1 uA into IBA and IBD, and 200 nA into ITEST, each from a source of at least 100 Mohm. Drive CLK at 1.28 MHz. Hold RST_N low, or release it and leave START low: the sequencer then keeps every test switch open.

The input current is the current into WE1 from its electrode less the current into WE2. A one on BS means the DAC sinks 50 nA from the summing node for the next period. BS is valid from one falling edge of CLK to the next, so sample it on the rising edge. The reading of N bits is

   I = (2 ones / N - 1) x 50 nA

and full scale is +-50 nA. A window of 256 bits (200 us) has a quantization step of 0.39 nA. The conveyor's mirrors swap their devices at CLK/64 (dynamic element matching), and a window of a multiple of 256 bits holds whole swap periods, so mirror errors cancel in it.

The faradaic current reaches WE1 through the electrode's Rs Cdl pole (50 us for 50 kohm and 1 nF). A reading of a step is therefore settled after about 250 us.

Results
-------

RESULTS_TABLE

Curves
------

CURVES

Error model
-----------

MODEL

Production test
---------------

TESTER
