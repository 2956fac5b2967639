Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, working concrete cases by hand. A second reading of the plan added cases S1 to S6. Each row gives the failing case, its severity, the fix and what covers it now. "Open" means the part that covers the case is not built yet, and the case stands in ``signoff/pending``.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss_cold, translinear devices with their bodies at the rails need about 1.34 V (NMOS) and 1.52 V (PMOS) of threshold, leaving no room for cascoded bias sources or the regulation amplifier's output.
     - fatal
     - Translinear devices in wells tied to their own sources (body to source in ``cc_core``).
     - conveyor bench at ss_cold, which prints ``headroom_*_mv`` (Vds less 2 Vdsat) for every conveyor bias and amplifier output device. The self-cascode main devices sit below 2 Vdsat by design, and their cascodes clear it.
   * - R2
     - A window that opens at a signal step reads about 5 nA short, because the faradaic current reaches WE1 through the Rs Cdl pole.
     - serious
     - Every chain window opens 250 us (320 periods) after the last step or change of slope.
     - chain row
   * - R3
     - The signed worse-of-two rejection figure spreads 1.28 times as wide as either window.
     - serious
     - CMR output branches sized for a split sigma near 0.1%.
     - rejection row, 20 samples at every corner
   * - R4
     - Referring noise to the faradaic source multiplies pin noise by up to 1.9 and adds the electrode's Rs noise.
     - minor
     - Noise is referred to the current into WE1 with a bare 1 nF per input.
     - noise row
   * - R5
     - A difference needs one mirror stage more on one side, with nothing to cancel its error.
     - minor
     - The extra stage is a cascoded 1:1 mirror. It sits on the X1 side, because one stage inverts the direction of a current and I_X1 - I_X2 must enter SUM.
     - chain row at every corner
   * - R6
     - An NMOS mirror sinks the test current, so the differential window reads with the wrong sign.
     - minor
     - A PMOS stage in ``inject`` sources the test current into WE1 and WE2.
     - open: bist row
   * - R7
     - A CMR stuck at zero current passes start-up and even the chain, because the conveyor carries the background.
     - serious
     - Start-up is judged on absolute bands. Every operating-point bench fails when a CMR output device or conveyor follower lies outside 25 to 100 nA. The chain prints the CMR output current in each window (``cmr_*_na``).
     - startup row in both supply orders, the quiescent check in the post step of every bench, chain row
   * - R8
     - With the injector off, the bench's ITEST current charges the pin towards AVDD + 20 V and dumps about 2 pC into WE1 on test entry.
     - serious
     - The ITEST master diode is always on. Each 20 nA output is steered between its WE pin and a dump node.
     - ``itest_v`` printed by the chain bench; open: bist row
   * - R9
     - With thresholds from the model, the model's verdict is PASS by construction, so agreement can never fail alone.
     - serious
     - Agreement needs equal verdicts in two runs (as built and with ITEST open) and window counts within 2.
     - open: bist row
   * - R10
     - A fully-on nfet_g5v0d10v5 switch gets negative thermal noise from the kit, and a NaN voids the noise row.
     - minor
     - The noise bench fails on any negative or NaN device contribution.
     - noise row (post step)
   * - R11
     - Windows on the full triangle need 3,600 clocked periods a corner, and the CPU plan left out mismatch and fault runs.
     - serious
     - Each run starts its ramp from the operating point. The chain's CPU time was measured and sets ``minutes``.
     - CI wall time and ``doc/cpu_time.rst``
   * - R12
     - The chain error terms summed to 1.47 of 1.5 nA at typical, with nothing left for the corners.
     - serious
     - Terms restated at their worst corner with 0.33 nA in reserve.
     - chain row at every corner
   * - R13
     - ``.noise`` at the operating point sees 50 nA in the CMR output branches instead of the 300 nA of a ramp.
     - serious
     - The noise bench runs at rest and with 300 nA into and out of each WE pin, and reports the worst.
     - noise row
   * - R14
     - One 256-bit window can be 0.47 nA off from quantization alone, more than half of the model agreement limit.
     - serious
     - Agreement corrects the transistor reading by Cint times the integrator step across the window.
     - open: model_agreement row

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - Subtracting each die's rest reading from the rejection figure is an offset trim. A sample with a 3 nA conveyor offset and a 2 nA CMR residual reads 2 nA.
     - serious
     - ``residual_na`` is the larger signed window mean with nothing subtracted. The rest reading is printed beside it (``rest_na``). The conveyor's random offset now counts against the 3 nA.
     - rejection row
   * - S2
     - The chain ran two of the four sign combinations, and leak and gain error cancel in both.
     - serious
     - The chain reads +10 nA and -10 nA on each ramp, each window 250 us after the last step, and ``error_na`` is the worst of the four.
     - chain row
   * - S3
     - A chip whose CMR has no output current passes the production test, because the followers carry the test currents alone.
     - serious
     - A third matched CMR branch steered to SUM in the common-mode window is planned with the sequencer.
     - open: listed in ``signoff/pending``
   * - S4
     - At power-up the 3.3 V conveyor can drive SUM to about 2.5 V, past the 1.8 V devices' rating.
     - serious
     - A PMOS clamp from SUM to VSS with its gate at VCM_MOD sits in ``dac``. The startup bench fails when SUM passes 1.98 V.
     - startup row (``sum_peak_v``)
   * - S5
     - TEST_DIFF and TEST_CM are macro pins, but the sequencer must drive them too.
     - minor
     - They become internal nets driven by the sequencer, low in reset and when idle.
     - open: with the sequencer
   * - S6
     - CMR phase margin was measured only at rest, never with the 300 nA of a scan.
     - serious
     - ``cmr_loop`` runs at rest and with the background of each ramp for its Cdl, and reports the lowest margin. The 25 to 100 nA rule applies only at rest.
     - cmr_stability row
