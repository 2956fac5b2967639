Design review
=============

Before design work, the plan was checked against concrete cases worked through step by step: headroom, range, stability and start-up at the worst corner with real loads, the logic's sequences, and the CPU time of the longest run. A second reading of the plan added cases S1 to S6, and each landing since was read against its runs in the same way. Each row gives the failing case, its severity, the fix and what covers it now. "Open" means the part that covers the case is not built yet, and the case stands in ``signoff/pending``.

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
     - bist rows (the differential step reads +14 to +16 ones on transistors at every corner, commit 563d4fb)
   * - R7
     - A CMR stuck at zero current passes start-up and even the chain, because the conveyor carries the background.
     - serious
     - Start-up is judged on absolute bands. Every operating-point bench fails when a CMR output device or conveyor follower lies outside 25 to 100 nA. The chain prints the CMR output current in each window (``cmr_*_na``).
     - startup row in both supply orders, the quiescent check in the post step of every bench, chain row
   * - R8
     - With the injector off, the bench's ITEST current charges the pin towards AVDD + 20 V and dumps about 2 pC into WE1 on test entry.
     - serious
     - The ITEST master diode is always on. Each 20 nA output is steered between its WE pin and a dump node.
     - ``itest_v`` printed by the chain bench, bist row (ITEST-open run)
   * - R9
     - With thresholds from the model, the model's verdict is PASS by construction, so agreement can never fail alone.
     - serious
     - Agreement needs equal verdicts in three runs (as built, with ITEST open, and with the CMR's output stage dead) and every window count within 2. The model predicts the counts from an afe transient through the four test states, with no modulator, comparator, DAC or sequencer in it.
     - ``bist_agreement`` row, which also runs the CMR with its output stage dead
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
     - Agreement corrects the transistor reading by Cint times the integrator step across the window, and the model predicts the same corrected figure.
     - model_agreement row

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
     - A third matched CMR branch on the same gates reaches SUM through a series switch in the common-mode windows.
     - ``cmr_test_window`` row, bist rows
   * - S4
     - At power-up the 3.3 V conveyor can drive SUM to about 2.5 V, past the 1.8 V devices' rating.
     - serious
     - A PMOS clamp from SUM to VSS with its gate at VCM_MOD sits in ``dac``. The startup bench fails when SUM passes 1.98 V.
     - startup row (``sum_peak_v``)
   * - S5
     - TEST_DIFF and TEST_CM are macro pins, but the sequencer must drive them too.
     - minor
     - They become internal nets driven by the sequencer, low in reset and when idle. The macro has the pins RST_N, START, DONE and PASS in their place.
     - bist rows
   * - S6
     - CMR phase margin was measured only at rest, never with the 300 nA of a scan.
     - serious
     - ``cmr_loop`` runs at rest and with the background of each ramp for its Cdl, and reports the lowest margin. The 25 to 100 nA rule applies only at rest.
     - cmr_stability row

Review of the first landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - The rejection figure read 13.4 nA against 3 nA. The conveyor's six 1:1 output mirrors gave 4.1 nA sigma at SUM, and area alone would need about 100 times more.
     - serious
     - Dynamic element matching in every conveyor mirror at CLK/64 (20 kHz): the lower devices of each self-cascode mirror exchange roles through switches at their intermediate nodes. The CMR output branches grew 1.56 times in area with degeneration resistors of twice the area.
     - rejection row at every corner (20 samples), with ``rest_na`` and both window means printed per sample, and the 200-sample run of ``make rejection200``
   * - N2
     - The DAC's source and sink came from separate 4 um2 mirrors, so half their difference (2.6 nA sigma as measured) offset every reading, and no row saw it.
     - serious
     - Both sides from one reference, PMOS units of 800 um2 and NMOS stacks of ten 1 x 20 um devices.
     - ``dac_offset`` row (own, 20 samples at every corner), and the planted fault ``dac_sink_short_unit``
   * - N3
     - Once the CMR is extracted its devices are renumbered, so the device probes of the quiescent guards stop working.
     - serious
     - Every bench reads the CMR output currents as node voltages. The drop across each degeneration resistor (SN1 to SN3 against VSS, AVDD against SP1 to SP3) is divided by the resistance of a bench replica of the same resistor carrying 50 nA at the same corner. The test branch is read only in ``cmr_test``, where S3 holds EN3 and EP3 at the rails. The drawn top cell labels these nodes and every port on metal4. With both readings printed in the same runs at tt, the new ones matched the device probes within 0.001% in the conveyor run, and within 0.1% (output branches) and 0.3% (test branch, which adds its enable switch) in the 20 ``cmr_test`` samples.
     - quiescent check in the post step of every bench, which simulates the extracted CMR, and the missing-current and reversed-drop cases in ``tests/test_post.py``
   * - N4
     - The test branch of S3 was planned after the CMR layout, so the common-centroid core would have been drawn twice.
     - serious
     - The third push-pull branch is in ``cmr`` now, matched to the other two, with a series switch to SUM under S3 and its own pin TEST_CMR until the sequencer drives it.
     - ``cmr_test_window`` row (own, 20 samples at every corner)
   * - N5
     - The modulator's DFF changed state in mid-period once in 1,000 to 2,700 decisions.
     - minor
     - Not a race in the circuit: every flip fell inside one large time step across a comparator decision, and a failing decision rerun with 20 ps steps did not flip, at tt and at ss_cold (failure note "Bitstream change in mid-period"). Not fixed in the benches. The chain row holds with the flips (0.625 nA worst).
     - ``bs_glitches`` printed by every chain run
   * - N6
     - The chain bench timed out on a slower machine, at 0.71 s of CPU per clock period.
     - serious
     - One 256-bit window per run (four runs a corner), a looser truncation-error bound, and ``minutes`` set from a whole CI run. With the CMR extracted, CI costs about 260 CPU minutes, which a 2-core machine would not finish in 120 minutes (``ci_two_cores`` in ``signoff/pending``).
     - CI on a clean clone, ``doc/cpu_time.rst``
   * - N7
     - With the replica electrode open, the front end oscillated at 225 kHz with 130 mV peak to peak on WE1.
     - serious
     - See the failure note "Replica electrode open oscillates".
     - ``open_electrode_ripple``, ``overload_recovery`` and ``overload_ripple`` rows (own, every corner)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A rest reading taken at the operating point freezes DEM in one phase, and subtracting it brings back 4.1 nA sigma.
     - fatal
     - Nothing is subtracted. ``rest_na`` is a 200 us transient mean at rest with the DEM phases running, printed as a diagnostic.
     - rejection row, and the measurement test that reads a 20 kHz square wave of 4 nA on 1 nA as 1.0 nA
   * - D2
     - A DEM exchange that moves a drain between a diode node and SUM pumps about 0.4 nA into SUM per PMOS output.
     - serious
     - The exchange happens only at the self-cascode mirrors' intermediate nodes, which sit within a few mV of each other in both roles.
     - chain row, and ``make dem_pump`` (nominal chain at ff_hot, +10 nA on the up-ramp): on commit 07b21ab (2026-12-21, the DEM divider in the sequencer, the conveyor's input networks in place), the conveyor current by charge balance read 10.047 nA with DEM running and 10.011 nA frozen in either phase, a pump of +0.04 nA against the 0.2 nA budget. The run of 2026-12-20, before the input networks, read a pump of -0.07 nA. The CMR's branch exchange switches at the same phases between drains that both sit at VREF, and ``make exchange`` (rejection deck at ff_hot with the exchange running or frozen in either phase, the conveyor's DEM running) reads its injection as 0.006 nA with nominal devices, and running within 0.066 nA of the mean of the frozen phases over 5 samples whose frozen windows reach 3.08 nA (commit 7bfc33a)
   * - D3
     - The test branch copies each branch's standing current, set by the offset between the two loops' common-mode set points, so a good chip can read like a dead one.
     - serious
     - The test branch has its own control. The common-mode window is read less a common-mode reference window (test branch on SUM, no injection). An unbiased CMR clamps its output gates off, so its test window reads about 0 nA.
     - ``cmr_test_window`` row (own, 20 samples at every corner), and the bist run with the output stage disabled
   * - D4
     - CMR terms of 0.45 nA sigma left a 20-sample estimate above 3 nA for about one seed in eight.
     - serious
     - CMR output branches 1.56 times larger (0.39 nA sigma rest split and 0.33 nA sigma down-ramp split at tt).
     - rejection row, and the 200-sample run of ``make rejection200``: at ff_hot on commit 07b21ab, with the CMR extracted, 2.975 nA for mean and 3 sigma (0.99 nA sigma), within the 3 nA limit by under 1%, while the 20 samples of the CI row read 3.34 nA (``signoff/pending``)
   * - D5
     - The extra mirror stage was placed on X2 in the chain budget and on X1 in the blocks table.
     - minor
     - X1 in both, as built.
     - chain row

Review of the third landing
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - A clean-clone CI run took 99 minutes on 8 cores and 571 CPU minutes. The chain's 12 runs spent 320 of their 579 periods while the double layers took the background, the DEM divider's six kit flip-flops switched in every period, and the model's planted fault reran a transistor window at every corner.
     - serious
     - The model bench runs block simulations only and the agreement has a bench of its own. Every chain run starts with the double layers charged (the scan steps by the background's drop at t = 0) and the integrator at the comparator's threshold, and opens its window at 50 us, after 323 periods in all. The decks of the whole macro solve with KLU. The DEM divider is a counter in the sequencer's RTL. ``minutes`` of each long bench comes from a whole CI run.
     - CI on a clean clone, ``doc/cpu_time.rst``; ``ci_two_cores`` in ``signoff/pending`` while the aim is missed
   * - F2
     - bias_mod made the DAC's reference from one W = 1, L = 4 device against a diode of 20, so the full scale spread about 5.5% sigma, 1.65 nA at 3 sigma on a 10 nA reading, and the chain's nominal devices never saw it.
     - serious
     - IB_DAC and the DAC's PMOS reference diode are built from the same strong-inversion units as the DAC's outputs, with area where an error reaches both sides: bias_mod's mirror uses stacks of ten W = 1, L = 20 devices and the DAC's reference diode eight W = L = 20 units. The full scale now spreads 0.4% sigma (0.20 nA at tt).
     - ``dac_full_scale`` row (own, 20 samples at every corner), and ``make chain_mismatch``
   * - F3
     - The overload bench drove +-80 nA for 80 us across Cdl1, so the pin reached about +64 nA and -48 nA, never beyond full scale on the negative side, and only on the up-ramp.
     - serious
     - The drive steps +10, +80, +10, -80 and +10 nA on both ramps. Each step opens with a 4 us burst that sets the double layer's charge at once, so the pin follows within about 4 us, and each overload holds the pin beyond 60 nA for about 211 us. The post step prints the drive reached each way, the recovery of the slower release and the ripple.
     - ``overload_drive``, ``overload_recovery`` and ``overload_ripple`` rows (own, both ramps, every corner)
   * - F4
     - Only the replica electrode was opened, on the up-ramp, with 1 nF on the other, so an open sensing electrode and the CMR's 100 pF load were never run.
     - serious
     - Either electrode is opened, on both ramps, with 100 pF or 1 nF on the other, at afe level into the integrator fixture. At ss_cold, with 1 nF and a -300 nA input current, the conveyor's X1 NMOS follower topped out near 190 nA and the pins drifted apart (6.88 mV against 5). The lower devices of the conveyor's PMOS signal mirrors are now 4 um wide in place of 1 um, and every case reads at most 0.069 mV.
     - ``open_electrode_ripple`` row (own, eight cases at every corner)
   * - F5
     - The start-up bench's scan followed AVDD/2, so the double layers took no charge at power-up. With the generator at its own potential the front end settled in 790 us (0 V) and 608 us (0.4 V above VREF) at tt.
     - serious
     - A start-up boost at the afe level (``boost_afe``), outside the drawn CMR, sources up to about 25 uA into a pin that sits more than about 40 mV below VREF and is off at rest (under 0.1 pA per pin). The power-up condition and the tester's wait are in the datasheet's tester procedure.
     - ``startup_scan`` row (own, four cases at every corner)
   * - F6
     - The worst chain readings came from bitstream changes in mid-period, traced to time steps that span a comparator decision.
     - serious
     - The chain and bist decks hold a bench source whose corners fall 3, 6, 12 and 20 ns after every rising clock edge, so ngspice takes short steps across each decision. See the failure note "Bitstream change in mid-period" for what it does not remove.
     - ``bs_glitches`` printed by every chain and overload run; the flips left at ss_cold and ff_hot stand in ``signoff/pending``
   * - F7
     - No whole sign-off of main was recorded, the DEM pump and the 200-sample rejection figures predated the layout and the conveyor's input networks, and the results table called the DAC row "CMR extracted".
     - minor
     - One whole run names every figure of the README and the datasheet. ``make rejection200`` runs at ff_hot on the extracted CMR and ``make dem_pump`` was run again. The results table's source column follows each bench.
     - README, datasheet, ``doc/results.rst``
   * - F8
     - The CMR's large output branches hold both its matching and its loop's slowest node, so its own margin is 51.9 degrees at ff_hot with 100 pF.
     - serious
     - The two electrode branches exchange electrodes at every DEM phase through transmission gates at their drains, so their split alternates at SUM and cancels over every window. The output devices then halved their area, and the folded branches carry about 125 nA more. The switches are small, so that the charge of each DEM edge moves the electrodes by a few millivolts at most (see the failure notes "CMR split carried the rejection figure" and "Exchange switch edges on an open pin").
     - ``signoff run signoff/cmr.toml`` (62.4 degrees extracted at ff_hot, 100 pF), ``cmr_stability``, rejection and its stretch row, ``make exchange``, overload and open-electrode ripple rows
   * - F9
     - One of 200 mismatch samples at ff_hot held its CMR output devices at about 200 nA, from its operating point and from a power-up ramp alike, so the class-AB control has a second state.
     - serious
     - The state is the single operating point of a sample whose folding sinks carry no more than its tails, so that the folded branches and the floating class-AB source starve. NBIAS, which both sinks mirror, now comes from eight units of MPN and MNB0 in place of one, and the sinks carry 26 units against 21 in each tail (the failure note "CMR second quiescent state").
     - ``make cmr_powerup`` (50 samples at ss_cold and ff_hot), ``make rejection200``, and the quiescent guards of every bench
   * - F10
     - The datasheet's steps held only for the bist bench's ITEST source, and its dead-CMR guard band contradicted its own tables.
     - minor
     - Steps and guard bands are generated from one run's bist counts, naming the source.
     - ``make datasheet_production``

Cases met while building the production test
---------------------------------------------

These cases were not found by a review. They came up in the simulations of the production test and the error model, and are kept here with the review's cases because each needs a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - Thresholds set on the simulated instance of the sequencer would differ from the parameter defaults that the flow hardens, so the chip on silicon would test against other limits than the one simulated.
     - serious
     - The thresholds are the sequencer's own parameter defaults. Neither the co-simulation wrapper nor the macro overrides them, and the model and the testbench's bitstreams read the same values.
     - bist rows, sequencer_bench row, flow rows
   * - T2
     - A prediction from afe operating points missed the common-mode window of a chip with a dead CMR output stage by 4 to 9 ones, because the electrodes' common mode still drifts through that window.
     - serious
     - The model runs an afe transient with the test switches stepped at the sequencer's state changes.
     - bist_agreement row at every corner
   * - T3
     - An ITEST-open case that keeps the bench's 100 Mohm from AVDD still passes about 23 nA into ITEST, and its differential step read 2 ones.
     - minor
     - The ITEST-open case removes the bench's source and its resistor.
     - bist_agreement row
   * - T4
     - With AVDD up and DVDD still off, the level shifters' outputs are undetermined. In a start-up run with DVDD 1 ms late, S2 sat at AVDD before DVDD rose, so a 20 nA test current can flow into WE2 during that part of power-up.
     - minor
     - None. The current stops once DVDD is up with the sequencer in reset, and start-up settles within its limit in both supply orders.
     - startup row (lag of -1 ms and +1 ms)

Rows of the project's own
-------------------------

These rows are not in the specification. Each holds a case of the reviews above, at every corner.

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Row
     - Limit
     - Reason
   * - ``dac_offset``
     - 0.9 nA, mean and 3 sigma
     - Half the DAC's source less sink offsets every reading untrimmed (N2). At 0.3 nA sigma it takes a fifth of the chain's 1.5 nA.
   * - ``dac_full_scale``
     - 0.005, sigma over the mean
     - The full scale scales every reading untrimmed, and the chain runs nominal devices, so no other row sees its spread. At 1.5% for 3 sigma, a 10 nA reading moves by 0.15 nA, the gain error that the chain's budget holds.
   * - ``cmr_test_window``
     - -30 to -10 nA, every sample
     - A working CMR reads about -20 nA in the common-mode window less its reference and a dead one about 0 nA (D3). Each sample must stay at least 10 nA from a dead CMR's reading and within 10 nA of the nominal.
   * - ``overload_recovery``
     - 150 us
     - After +-80 nA (1.6 times full scale) the reading must be back within 1.5 nA of the pin current, the chain's own limit, within 150 us, under 2% of a 9.33 ms scan cycle (N7).
   * - ``overload_drive``
     - 60 nA, the smaller way
     - The recovery row means something only if the pin current itself went beyond full scale both ways. The drive reaches the pin through the electrode's Rs Cdl pole, so the bench prints the largest mean over one clock period in each direction, and the smaller must pass 1.2 times full scale.
   * - ``overload_ripple``, ``open_electrode_ripple``
     - 5 mV peak to peak
     - The electrode potential must stay steady after an overload and with either electrode open, a common failure of a chronic implant (N7). 5 mV is under 0.4% of the 1.4 V scan, and 26 times below the 130 mV oscillation that an open electrode caused before the fix.
   * - ``startup_scan``
     - 500 us
     - A scan generator held at its own potential (0 V, or 0.4 V below VREF) while the supplies rise leaves up to 1.65 nC on each double layer. The front end must settle by the start-up row's rule and limit in either supply order, so that the tester's wait holds.
