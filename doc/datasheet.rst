sopfscvfront datasheet
======================

sopfscvfront is a current front end for fast-scan cyclic voltammetry on SKY130, delivered as a hard macro. It reads the faradaic current of a carbon-fiber electrode scanned at 300 V/s, cancels the 300 nA double-layer background against a replica electrode before any gain, and returns a first-order delta-sigma bitstream at 1.28 MHz. The analog front end runs on AVDD (3.0 to 3.6 V, g5v0d10v5 devices) and the modulator and the test logic on DVDD (1.62 to 1.98 V). A production-test sequencer inside the macro injects test currents and raises a pass or fail verdict in 300 us.

The design follows Ying et al., "A 26.5 pArms Neurotransmitter Front-End With Class-AB Background Subtraction" (Sections II and III). A class-AB common-mode rejection amplifier (CMR) holds both working electrodes at VREF and supplies their shared background push-pull, so only their difference enters a translinear class-AB current conveyor. The CMR's two electrode branches exchange electrodes at every DEM phase (CLK/64, the conveyor's own), so the mismatch between them alternates in sign at the summing node and cancels over every 256-bit window. The conveyor copies that difference into the summing node of a current-mode modulator: a two-stage Miller integrator with 1 pF, a StrongARM comparator on the rising edge of CLK, and a single-bit +-50 nA DAC updated on the falling edge.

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
     - sequencer and DEM divider reset, active low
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

Supply AVDD and DVDD in either order, with your scan generator held at a fixed potential as the tester procedure states, and start the scan once the front end has settled. Feed 1 uA into IBA and IBD, and 200 nA into ITEST, each from a source of at least 100 Mohm. Drive CLK at 1.28 MHz. Release RST_N and leave START low: the sequencer then keeps every test switch open, and its divider runs the conveyor's DEM phases at CLK/64. While RST_N is low the DEM phases stop, and the conveyor's mirror errors (about 4 nA sigma) are no longer cancelled.

The input current is the current into WE1 from its electrode less the current into WE2. A one on BS means the DAC sinks 50 nA from the summing node for the next period. BS is valid from one falling edge of CLK to the next, so sample it on the rising edge. The reading of N bits is

   I = (2 ones / N - 1) x 50 nA

and full scale is +-50 nA. The full scale is untrimmed, and it varies from part to part with the DAC's reference: 0.19 to 0.22 nA sigma (1.11% to 1.31% at 3 sigma) over 20 mismatch samples at the three corners (the ``dac`` bench in the clean-clone run of commit c90a1dc, the same figures as ``signoff sim signoff/sopfscvfront.toml dac --samples 20`` on commit 61e8371), which scales every reading by the same factor. If your application needs better gain accuracy, calibrate it once with a known current. A window of 256 bits (200 us) has a quantization step of 0.39 nA. The conveyor's mirrors swap their devices at CLK/64 (dynamic element matching), and a window of a multiple of 256 bits holds whole swap periods, so mirror errors cancel in it.

The faradaic current reaches WE1 through the electrode's Rs Cdl pole (50 us for 50 kohm and 1 nF). A reading of a step is therefore settled after about 250 us.

Overload and open electrode
---------------------------

An input current beyond full scale saturates the bitstream, while the front end keeps holding both electrodes at VREF. The reading returns once the current is back within full scale. The ``overload`` bench checks this on the whole macro, with the scan running up or down at 300 V/s and the sequencer idle after its reset, its DEM divider running. The faradaic current at WE1 steps from +10 nA to +80 nA (1.6 times full scale), back to +10 nA, then to -80 nA and back to +10 nA. Each step opens with a 4 us burst that sets the charge of the double layer, so the pin current reaches its new level within about 4 us instead of through the 52 us Rs Cdl pole. Each overload holds the pin current beyond 60 nA for about 211 us, four time constants of that pole, and each release is followed by 202 us at +10 nA. The recovery time runs from the release to the first 64-bit window after which every window reads within 1.5 nA of the pin current. The ripple of WE1 is taken over the last 100 us before the next step, and the drive is the smaller of the two peaks of the pin current, each a mean over one clock period.

The figures below come from the ``overload`` bench in the clean-clone run of commit 7bfc33a named with the results table, with the CMR extracted. The last column is the wall time of each run, with every core of the machine busy.

.. list-table::
   :header-rows: 1

   * - Corner
     - Scan
     - Drive (nA)
     - Recovery after +80 nA (us)
     - Recovery after -80 nA (us)
     - Ripple (mV)
     - ``bs_glitches``
     - Run (s)
   * - tt
     - up
     - 81.9
     - 25.7
     - 37.8
     - 2.56
     - 0
     - 732
   * - tt
     - down
     - 81.9
     - 25.7
     - 37.8
     - 2.67
     - 0
     - 736
   * - ss_cold
     - up
     - 82.0
     - 63.2
     - 44.1
     - 2.22
     - 4
     - 783
   * - ss_cold
     - down
     - 82.0
     - 63.2
     - 44.1
     - 2.15
     - 3
     - 738
   * - ff_hot
     - up
     - 81.7
     - 19.5
     - 37.8
     - 3.32
     - 0
     - 567
   * - ff_hot
     - down
     - 81.7
     - 19.5
     - 19.1
     - 3.39
     - 0
     - 520

At tt and ff_hot every release recovers within 38 us, and at ss_cold within 64 us. The ss_cold runs held 3 and 4 changes of the bitstream in mid-period, and a 64-bit window that holds one can read up to 1.56 nA off (``doc/failures.rst``, Overload recovery set by bitstream flips), so the ss_cold recovery moves from run to run by tens of microseconds. These flips stand in ``signoff/pending`` as ``bs_glitches``. The ripple is a spike of a few nanoseconds at each DEM edge, the charge of the CMR's exchange switches on the pad (``doc/failures.rst``, Exchange switch edges on an open pin). Before the exchange it read 0.29 to 0.32 mV.

An open electrode leaves its pin with only its pad. The other electrode's background then reaches SUM as input current (300 nA with 1 nF at 300 V/s, 30 nA with 100 pF), beyond full scale, so the reading stays saturated until the electrode is mended. The CMR and the conveyor must stay stable meanwhile, and the connected electrode must stay at VREF. The ``open_electrode`` bench runs the front end alone into the integrator fixture (the real OTA with Cint and a 2 Mohm bench resistor across it), with its DEM phases from a 20 kHz bench source. WE1 or WE2 is open, the scan runs up or down, and the connected electrode has 100 pF or 1 nF. The scan steps at the start so that the connected double layer carries its background at once, and the figure is the connected pin's ripple, peak to peak over 100 us after 50 us of settling.

The figures below come from the ``open_electrode`` bench in the clean-clone run of commit 7bfc33a, with the CMR extracted. Each corner runs eight cases.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst ripple (mV)
     - Case
     - Other cases (mV)
   * - tt
     - 0.661
     - WE1 open, 1 nF, down
     - 0.611 to 0.652
   * - ss_cold
     - 0.608
     - WE1 open, 1 nF, down
     - 0.507 to 0.574
   * - ff_hot
     - 0.719
     - WE2 open, 100 pF, up
     - 0.684 to 0.718

The ripple is the DEM edges' charge on the connected pin. Before the CMR's branch exchange every case read at most 0.069 mV.

With 1 nF on the connected electrode the input current reaches 300 nA, all of it carried by the followers of X1. Before the lower devices of the conveyor's PMOS signal mirrors were widened from 1 to 4 um, the NMOS follower topped out near 190 nA at ss_cold, WE1 and WE2 drifted apart, and two cases read 6.88 and 6.75 mV against 5 (``doc/failures.rst``, Open electrode clips the conveyor at ss_cold).

Results
-------

Every figure below comes from ngspice on the transistors (with the rejection amplifier extracted from its layout and every other block from its schematic with estimated wire loads), from the error model, from the sequencer's RTL in Icarus, or from the sequencer's routed layout, as the last column says. The margin is the distance to the nearer limit, in the row's unit. A stretch row gates nothing.

.. include:: results.rst

Notes on the table:

- The rejection row reads 0.548 nA at ss_cold over its 20 fixed samples, against 3 nA, because the CMR's two electrode branches exchange at every DEM phase. Before the exchange it read 3.34 nA at ff_hot. The stretch row (55 dB, 0.53 nA) is missed by 0.018 nA at ss_cold and met at tt and ff_hot. It gates nothing. Over 200 samples at ff_hot (``make rejection200`` on commit 7bfc33a) the same bench gives 0.483 nA with 0.129 nA sigma, and every CMR output device and conveyor follower carries 42 to 70 nA at its operating point.
- The worst chain reading, 0.94 nA at ff_hot for +10 nA on the down-ramp, is one window of 256 bits with no change of the bitstream in mid-period. The conveyor's output current over that window, by charge balance on Cint, read 9.89 nA: the window's bit count reads 10.94 nA because the integrator ends the window about 0.2 V from where it began, which a first-order modulator's 256-bit reading can carry, and which moves with the window's place in the bit pattern. At ss_cold two runs held 2 and 4 changes of the bitstream in mid-period (``doc/failures.rst``), and the worse read 0.55 nA.
- The CMR's phase margin in the whole front end is 65.8 degrees at ff_hot with 100 pF electrodes. The rejection amplifier alone, without the conveyor's input networks, reads 62.4 degrees there (``signoff/cmr.toml``, SIGNOFF PASS in the same run).
- The sequencer's rows are judged at one corner, because the RTL bench and the reset test see no process, and the flow times its own slow and fast Liberty corners.
- bist_pass and bist_agreement hold at every corner. The window counts are given under Production test.

Curves
------

The curves below are drawn by ``scripts/datasheet_plots.py`` (``make datasheet_plots``) from the run folders of the same sign-off run as the results table.

.. figure:: datasheet/noise_spectrum.png

   Input-referred current noise density at ss_cold, the worst corner, at rest and with the background of either ramp (.noise estimate of the continuous-time path, 1 nF per input). The dotted line is the 5 kHz band edge.

.. figure:: datasheet/rejection.png

   Background residual of each of the 20 mismatch samples at every corner, against the limits of plus and minus 3 nA for mean and 3 sigma.

.. figure:: datasheet/chain_readings.png

   Reading less ideal of every chain window (+10 and -10 nA on either ramp, 256 bits), against the 1.5 nA limit.

.. figure:: datasheet/model_sndr.png

   The model's SNDR in 5 kHz against the level of a sine input at tt, with the noise of the .noise spectrum added as seeded samples.

.. figure:: cmr_layout.png

   Layout of the rejection amplifier's core (421.6 x 671.6 um), drawn by ``layout/cmr.tcl``.

Error model
-----------

The model predicts what the modulator reads from the current at WE1 and WE2. It takes every parameter from block simulations of the macro's own netlists at the corner in question, and it runs a behavioural first-order modulator at 1.28 MHz on the current that those blocks deliver to SUM. You run it with the ``model`` bench of ``signoff/sopfscvfront.toml`` (``python3 model/bench.py``), which prints the parameters it took, the SNDR and the overload margin, and the CPU time of every simulation. The ``agreement`` bench (``python3 model/agreement.py``) runs the block simulations that a window prediction needs and one transistor window, and prints the agreement. The model's own figures therefore come from block simulations alone.

Current into SUM
~~~~~~~~~~~~~~~~

For each clock period n the model forms the mean current into SUM:

.. math::

   I_{SUM}[n] = k\,I_{IN}[n] + s_\pm\,I_{BG}[n] + I_{OS} + I_{P} + d[n]\,I_{DEM}

where :math:`I_{IN}` is the input current (into WE1 less into WE2), :math:`I_{BG}` the double-layer background of each pin, and :math:`d[n]` the DEM phase, +1 or -1, which changes every 32 periods. A faradaic current reaches the pins through the electrode's pole,

.. math::

   \tau = C_{dl}\,(R_s + Z_{in}),

and the background rises from rest as :math:`C_{dl}\,\mathrm{d}V/\mathrm{d}t\,(1 - e^{-t/R_s C_{dl}})` with 1 nF, 50 kohm and 300 V/s.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Meaning
     - Block simulation
   * - :math:`k`
     - conveyor gain
     - front end into the OTA fixture, operating points at 0 and 10 nA differential, mean of both DEM phases
   * - :math:`Z_{in}`
     - differential input impedance per input at 5 kHz
     - the conveyor bench
   * - :math:`I_{OS}`
     - offset at SUM
     - same operating points, at rest, mean of both DEM phases
   * - :math:`I_{DEM}`
     - mirror error that DEM alternates
     - half the difference of the two DEM phases at rest
   * - :math:`I_{P}`
     - DEM charge pump
     - transient at rest with DEM running at 20 kHz, mean over two DEM periods less :math:`I_{OS}`
   * - :math:`s_+`, :math:`s_-`
     - share of the background that reaches SUM on the up- and down-ramp
     - operating points with 300 nA into or out of each WE pin from a bench source
   * - :math:`G_{SUM}`
     - conductance that loads SUM
     - operating points with DVDD 20 mV higher, which moves SUM with VCM_MOD
   * - :math:`A`, :math:`V_{low}`, :math:`V_{high}`
     - OTA gain and the integrator's output range, where the gain stays within 20 dB of its peak
     - DC sweep of a current into SUM of the OTA fixture, with the DAC attached
   * - :math:`C_{int}`
     - integrating capacitor
     - the kit's value in the same simulation
   * - :math:`I_{SRC}`, :math:`I_{SNK}`
     - DAC source and sink levels
     - the DAC bench, operating points
   * - :math:`\sigma_{DAC}`
     - spread of one DAC side: the offset (half of source less sink) and the full scale (their mean) in quadrature
     - the DAC bench over 20 mismatch samples with fixed seeds
   * - :math:`Q_{SW}`
     - charge that each change of the DAC state adds
     - transient with the DAC toggling every period, less the mean of its two static levels
   * - :math:`S_n(f)`
     - input-referred noise density of the continuous-time path
     - the noise bench, worst of its three operating points

Integrator and DAC
~~~~~~~~~~~~~~~~~~

The integrator holds the charge :math:`q` in nA times periods. A one is decided when :math:`q > 0`, and the DAC then sinks :math:`I_{SNK}` for the next period, otherwise it sources :math:`I_{SRC}`:

.. math::

   q[n] = q[n-1]\,(1 - \lambda) + I_{SUM}[n] - D[n] + Q_{SW}\,|b[n] - b[n-1]|,
   \qquad \lambda = \frac{G_{SUM}\,T}{A\,C_{int}}

The integrator output sits at :math:`V_{INT} = V_{CM} - q\,T / C_{int}`, and the charge is clipped where :math:`V_{INT}` leaves :math:`V_{low}` to :math:`V_{high}`.

Figures
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
     - Limit
   * - ``model.sndr_db``
     - SNDR of a -2 dBFS sine near 1 kHz in 5 kHz (OSR 128), from a Hann-windowed spectrum of :math:`2^{16}` bits, DC and its two neighbouring bins left out
     - at least 36 dB
   * - ``model.overload_margin_pct``
     - the smaller headroom, in percent, to full scale (the DAC side that balances the input, less 3 :math:`\sigma_{DAC}`, against the mean :math:`I_{SUM}`) and at the integrator (peak excursion of :math:`V_{INT}` against its range), with one electrode 10% larger on either ramp and a faradaic current of 10 nA of either sign
     - at least 0%
   * - ``agreement.agreement_na``
     - the model's window reading corrected by the integrator step, against the same figure of one +10 nA up-ramp 256-bit window run on the transistors by the chain bench
     - at most 0.8 nA

Noise enters the SNDR as seeded samples drawn from :math:`S_n(f)` between 1 Hz and 10 kHz. ngspice has no periodic noise analysis, so this is an estimate from ``.noise`` of the continuous-time path, and the switched parts (comparator, DAC switching, DEM) add no noise of their own.

Agreement with the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A single 256-bit window can read up to 0.47 nA off from quantization alone. Both sides are therefore corrected by the integrator step across the window, measured at the DAC updates that bound it:

.. math::

   I_{corr} = \left(\frac{2\,N_1}{N} - 1\right) 50\ \mathrm{nA} - \frac{C_{int}\,\Delta V_{INT}}{N\,T}

On the transistors, :math:`\Delta V_{INT}` is read from the chain bench's waveforms. In the model it is :math:`-\Delta q\,T/C_{int}`. Both assume a 50 nA DAC on either side, so the model's prediction carries the DAC's real levels in the same way as the circuit does. The scan starts with a step of the background's drop across the electrode, so both double layers carry the ramp's background from t = 0, and the model's background is full from its first period as well. The integrator starts at the comparator's threshold and the window opens at the first decision 50 us after the start, once the front end has settled, with the periods of the model counted from the transistor run's first clock edge.

Figures at the corners
~~~~~~~~~~~~~~~~~~~~~~

These figures come from the ``model`` and ``agreement`` benches in the sign-off run named with the results table, with the rejection amplifier extracted and every other block from its schematic. The transistor window ran with the sequencer loaded and idle after its reset, its DEM divider running, as in the chain bench. CPU times are those of single ngspice runs on a machine with more runs than cores.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``model.sndr_db`` (.noise estimate)
     - 50.35
     - 49.52
     - 50.00
   * - ``model.overload_margin_pct``
     - 19.10
     - 18.76
     - 19.46
   * - ``agreement.agreement_na``
     - 0.202
     - 0.350
     - 0.026
   * - transistor window, corrected reading (nA)
     - 9.948
     - 10.592
     - 10.047
   * - model, corrected reading (nA)
     - 10.150
     - 10.242
     - 10.074
   * - CPU of the model's block simulations (s)
     - 88
     - 80
     - 78
   * - CPU of the agreement's transistor window (s)
     - 409
     - 441
     - 330

The transistor window at ss_cold held three changes of the bitstream in mid-period, which move its corrected reading by up to about 0.2 nA each (``signoff/pending``, ``bs_glitches``).

Every overload margin is set by full scale. About 40 nA reaches SUM, against a DAC side of about 50.4 nA less 3 sigma of its spread (0.72 nA at tt, 0.204 nA sigma of full scale and 0.126 nA of offset), while the integrator keeps about 90% of its range. Before the DAC's matched reference the spread took 7.2 to 8.4 nA and the margin was 3.7 to 6.9%.

Limits of the model
~~~~~~~~~~~~~~~~~~~

The model runs nominal devices, as the chain bench does, except for the DAC's spread in the overload margin. There each DAC side is taken 3 sigma short, with the sigma of the offset (half of source less sink) and of the full scale (their mean, which the DAC's reference sets) from the same 20-sample mismatch run, added in quadrature. The model does not see the bitstream's changes in mid-period that the chain bench counts as ``bs_glitches``.

Production test
---------------

The production test checks the whole signal path with currents made on the chip, so the tester needs no electrodes and no scan. The sequencer steers a tenth of the current that reaches ITEST (20 nA of 200 nA) into WE1 (differential window), then into both WE pins (common-mode window), and counts the ones of BS in 64-bit windows. A working CMR takes the common-mode current from the pins, and its test branch carries a copy of it into SUM, so the common-mode window reads about -20 nA. A chip whose CMR delivers no output current reads about zero there and fails. Each window is read against its own reference window, which cancels the offsets that the chip carries at rest.

.. list-table::
   :header-rows: 1

   * - Window
     - Test switches closed
     - Read as
   * - zero
     - none
     - reference of the differential step
   * - differential
     - 20 nA into WE1
     - differential less zero, the differential step
   * - common-mode reference
     - CMR test branch on SUM
     - reference of the common-mode step
   * - common mode
     - 20 nA into WE1 and WE2, CMR test branch on SUM
     - common mode less its reference, the common-mode step

Each window follows a settling gap of 32 periods. PASS is asserted with DONE when the differential step lies from DIFF_MIN to DIFF_MAX ones and the common-mode step from CM_MIN to CM_MAX ones.

.. list-table::
   :header-rows: 1

   * - Parameter of ``sequencer``
     - Value
     - Unit
   * - GAP_BITS
     - 32
     - periods
   * - WINDOW_BITS
     - 64
     - periods
   * - DIFF_MIN, DIFF_MAX
     - 7, 22
     - ones
   * - CM_MIN, CM_MAX
     - -21, -7
     - ones

The thresholds come from the model's prediction of the four windows at every corner. The test current, and so each step, scales with the current that reaches ITEST, so the figures below hold for the source they name. With the bench's source at tt, ITEST sits at 1.065 V, so its 100 Mohm from AVDD adds 22.4 nA, about a tenth, to the 200 nA (``itest_v`` of ``make chain`` on a fresh clone of commit dcc4e99, whose benches feed ITEST alike).

.. include:: production_steps.rst

Tester procedure
~~~~~~~~~~~~~~~~

1. Connect each WE pin to a fixed potential through an electrode load (the bench uses 50 kohm in series with 100 pF, to a node held at AVDD/2). Leave VREF unloaded.
2. Apply AVDD (3.0 to 3.6 V) and DVDD (1.62 to 1.98 V) in either order, with RST_N and START low. Hold the node that drives the electrode loads (your scan generator) at a fixed potential from 0 V to 0.4 V above VREF's nominal value (AVDD/2) while the supplies rise, and do not scan it.
3. Feed 1 uA into IBA and into IBD and 200 nA into ITEST, each from a source of at least 100 Mohm. The steps of the production test scale with the current that reaches ITEST, so a source whose resistance returns to VSS reads a smaller differential step than the table under Production test gives, and one whose resistance returns to AVDD, as in the bist bench, a larger one.
4. Start CLK at 1.28 MHz. Change RST_N and START only on falling edges of CLK, because the sequencer samples them on rising edges.
5. Wait 500 us after the later supply has reached 90%, so that the class-AB loops settle and the double layers take their charge (the start-up rows), then release RST_N.
6. Raise START for at least three CLK periods. A rising edge of START (re)starts the test.
7. Wait for DONE. It rises on the 386th rising edge of CLK after the first one that sees START high, 302 us at 1.28 MHz. Allow 400 periods.
8. Read PASS while DONE is high. PASS high means the chip passed.

The test takes about 0.8 ms from power-up, of which 0.3 ms is the sequence itself. DONE and PASS stay valid until the next START or RST_N. In normal operation keep RST_N high and START low, so that every test switch stays open and the DEM phases run.

A scan generator that sits at its own potential while VREF rises leaves up to 1.65 nC on each 1 nF double layer, which the front end must deliver before its loops settle. A start-up boost (``boost_afe``) sources up to about 25 uA into each WE pin while the pin is more than about 40 mV below VREF, and is off at rest. The last part of the charge still flows through the electrode's own 50 kohm, with its 50 us time constant, so the wait cannot be much shorter. The table gives the settling times with 1 nF electrodes, 10 us supply ramps and DVDD first (the slower order), counted from the later supply at 90%, from ``signoff sim signoff/sopfscvfront.toml startup_scan -j 2`` on commit 639a77f, before the conveyor's signal mirrors were widened. For the row's cases the clean-clone run of commit c90a1dc gave 375.5 and 352.5 us at tt, 384.3 and 361.5 us at ss_cold and 371.0 and 348.2 us at ff_hot (0 V and VREF - 0.4 V); the other two columns were not run again. The 0 V and VREF - 0.4 V cases are the ``startup_scan`` row, which also runs AVDD first (at most 284.3 us). The other two columns come from the same bench with the generator's potential given by ``--at scan=...``.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 V
     - VREF - 0.4 V
     - VREF
     - VREF + 0.4 V
   * - tt
     - 376.3 us
     - 352.7 us
     - 349.9 us
     - 347.5 us
   * - ss_cold
     - 385.7 us
     - 362.1 us
     - 358.3 us
     - 354.9 us
   * - ff_hot
     - 371.4 us
     - 348.4 us
     - 346.0 us
     - 343.8 us

Verification of the production test
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The ``bist`` bench runs the whole macro on transistors, with the CMR extracted and the sequencer's RTL in a ``d_cosim`` instance under Icarus Verilog (``spice/sequencer.spice``, each output through a kit buffer), 100 pF per electrode and no scan. It runs three cases at every corner: as built, with ITEST open (the bench's source and its 100 Mohm taken out), and with the CMR's output stage dead (the sources of its six output devices cut from their degeneration nodes). RST_N is released at once and START rises after 40 us, because the operating point leaves the integrator at its rail. The model predicts the same three cases from an afe transient through the four test states (``model/production_test.py``), with no modulator, comparator, DAC or sequencer in it, and feeds the period means of SUM to the behavioural modulator. ``bist.agree`` is 1 only when the verdicts are PASS, FAIL and FAIL on both sides and every window count lies within 2 of the model's.

.. include:: production_counts.rst

The sequencer's own testbench (``tests/sequencer/sequencer_tb.sv``, Icarus) replays bitstreams that ``model/bitstreams.py`` writes with the behavioural modulator (``make bitstreams``), and checks every output in every period and every verdict:

.. list-table::
   :header-rows: 1

   * - Scenario
     - Chip or stimulus
     - Verdicts
   * - good
     - 0 nA, +20 nA, +3 nA standing, 3 - 20 nA, run twice
     - PASS, PASS
   * - itest_open
     - no test current in any window
     - FAIL
   * - dead_cmr
     - common mode equal to its reference
     - FAIL
   * - diff_reversed, cmr_reversed
     - a test current of the wrong sign
     - FAIL
   * - standing_high, standing_low
     - +16 or -16 nA standing in the CMR's test branch
     - PASS
   * - reset_mid_test
     - reset in the differential window, then a new test
     - PASS
   * - restart_mid_test
     - START again in the common-mode window
     - PASS
   * - bounds_low, bounds_high
     - placed bits at each threshold, with ones on the edges of the windows
     - PASS
   * - below_diff_min, above_diff_max, above_cm_max, below_cm_min
     - placed bits one count beyond each threshold
     - FAIL

The reset test (``tests/sequencer/sequencer_reset.sv``) asserts RST_N with CLK, START and BS unknown, runs whole tests, one with START high as reset is released, and counts every unknown output. ``flow/run.sh`` takes the sequencer through the stock OpenROAD flow on sky130hd (``build/flow/``), repairing the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 0.1 ns hold margin and a 5% derate, then times each corner alone on the routed layout. The kit has no fast Liberty file at 1.98 V, so the flow uses the nearest, 1.95 V. Its slow corner (100 C, 1.60 V) is harsher than the specification's 70 C and 1.62 V.
