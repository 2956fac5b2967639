CMR power-up over mismatch
==========================

The rejection amplifier's class-AB control could leave all four output devices (MNO1, MNO2, MPO1, MPO2) near 200 nA, four times their quiescent current. This record shows what held that state, how the design removes it, and how ``make cmr_powerup`` checks the quiescent currents after power-up over mismatch. The first two sections describe the CMR of commit b9a706a.

What holds the state
--------------------

Each folded branch of the CMR carries the difference between a folding sink (MNB1, MNB2, 22 units each) and the input current that its tail (MPT1, MPT2, 21 units each) sends into it. The left branch sets NA, and MPT3 and MPT4 mirror it into the right branch, which feeds the floating class-AB source MP7 and MN8. The sinks are mirrored from NBIAS, which MPN (one unit) and MNB0 (one unit) set, while the tails are mirrored from MPB0 (four units). Both single units reach both sinks in full, so the sum of the sinks spreads much more than the sum of the tails, and their difference is the branch current.

Over 200 samples at each corner on the schematic, the folded branch (MNC1) carries the difference of the sink and tail means to within 0.3 nA:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sink mean (nA)
     - Tail mean (nA)
     - Branch mean (nA)
     - Branch sigma (nA)
     - Smallest branch (nA)
     - Largest output current (nA)
   * - ff_hot
     - 1208.6
     - 1071.3
     - 137.3
     - 44.7
     - 18.7
     - 93.1
   * - tt
     - 1180.0
     - 1045.4
     - 134.6
     - 48.3
     - 8.6
     - 99.1
   * - ss_cold
     - 1150.6
     - 1020.6
     - 130.0
     - 50.5
     - 1.6
     - 118.4

The branch mean is only 2.7 sigma above zero. The output quiescent current depends on the branch current only weakly above about 30 nA, and steeply below it. With a current fed into both fold nodes of tt sample 1 to take the branch down step by step (a DC sweep up and back down), the output current read 48 nA at 149 nA of branch current, 99 nA at 10.9 nA, 120 nA at 3.8 nA and 196 nA at 0.09 nA. The sweeps up and down gave the same values at every step, so the state is not a latch.

Sample 30080 at ss_cold, from the set of 400 that ``--seed 3`` draws, holds the state. Its sinks carry 995 and 1010 nA and its tails 996 and 1010 nA, so nothing is left for the folded branches. MNC1 carries 0.6 fA, MPT3 and MPT4 about 4 pA, and the floating source MP7 and MN8 3 and 5 pA, each about 0.4 V below its threshold. MP5 of the left replica is in triode with NB equal to NA (2.327 V), and MN6 is off. VN sits at 1.186 V and VP at 1.542 V, where the loop balances picoampere currents, and MNO1, MNO2, MPO1 and MPO2 carry 206, 204, 202 and 202 nA. The bias-loss clamp takes no part: LOSSN is at 3 mV, and MNCLAMP and MPCLAMP carry under 1 fA. The same sample reaches the same state from an operating point with VN, VP, NA, NB and the fold nodes set to their normal values by ``.nodeset``, and from supplies ramped over 1 ms (180 nA 1.5 ms after the ramp). The state is therefore the only operating point of such a sample, and it follows from the sign of the sink less the tail. Sample 30045 of the same set, with 31 fA in the branch, reads 175 nA. Sample 30151, whose tails exceed its sinks by 0.2 nA, loses the loop altogether, and MNO1 carries 786 nA while MPO1 is off.

Fix
---

A trial copy of the CMR netlist has MPN and MNB0 at eight units each in place of one, with NBIAS at 400 nA. Every other device and ratio is unchanged, and AVDD draws 0.40 uA more (1.2 uW at 3.0 V, 1.3 uW at 3.3 V). The instances keep their order, so each sample draws the same values as before. Over the same samples on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner and samples
     - Branch sigma (nA), as drawn
     - Branch sigma (nA), trial
     - Smallest branch (nA), trial
     - Output currents (nA), as drawn
     - Output currents (nA), trial
   * - ff_hot, 200
     - 44.7
     - 17.8
     - 85.0
     - 38.4 to 93.1
     - 42.9 to 63.0
   * - tt, 200
     - 48.3
     - 19.3
     - 78.1
     - 36.6 to 99.1
     - 40.1 to 62.7
   * - ss_cold, 200
     - 50.5
     - 20.2
     - 70.9
     - 34.9 to 118.4
     - 37.7 to 61.9
   * - ss_cold, 400 (seed 3)
     - 54.9
     - 21.3
     - 66.9
     - 0.7 to 786 (4 samples over 100)
     - 35.3 to 60.0

The branch mean stays 125 to 133 nA, now 6 to 7.5 sigma above zero, and the output spread falls from about 8 to 3.4 nA sigma. The conveyor followers do not change. Four units each gave 25 nA of branch sigma at tt for 0.5 uW. The design now carries that change, with the folding sinks at 26 units against tails of 21 for the output stage of the branch exchange (``doc/failures.rst``, CMR second quiescent state). On the schematic of commit 64fd8bd, the same 400 samples of ``--seed 3`` at ss_cold give a branch current (MNC1) of 246 to 415 nA with 27 nA sigma, and every CMR output device carries 42.7 to 67.5 nA.

Running it
----------

``crossings/cmr_powerup.toml`` includes the sign-off configuration and adds the bench ``cmr_powerup`` (``benches/cmr_powerup.sp``). It ramps AVDD and then DVDD 100 us later over 10 us each at the afe level, with the integrator fixture on SUM and the solution node at AVDD/2, and runs 1 ms after the later supply. The post step prints the CMR output currents and the conveyor follower currents at the end of the run, the smallest and the largest of them, and the settling time after the supplies, taken as in the start-up bench. A sample left outside the band prints no settling time. Two rows hold the smallest current at 25 nA or more and the largest at 100 nA or less, for each of 50 mismatch samples at ss_cold and at ff_hot.

``make cmr_powerup`` builds the netlists and the drawn CMR, and runs both corners on ``POWERUP_JOBS`` cores (3 unless you set it). The log goes to ``build/cmr_powerup.log`` and the figures to ``build/cmr_powerup/spec/values.csv``. It is a record outside CI.

Results
-------

The run on the netlists and layout of commit 7bfc33a (the branch exchange, NBIAS from eight units), with the CMR extracted from its layout and the conveyor on its schematic, held every sample inside the band:

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest current (nA)
     - Largest current (nA)
     - CMR output currents (nA)
     - Settling after the supplies (us)
   * - ss_cold
     - 38.5 (sample 47, a conveyor follower)
     - 64.7
     - 46.8 to 64.7
     - 199.9 to 225.5
   * - ff_hot
     - 42.2
     - 69.6 (sample 50)
     - 52.8 to 69.6
     - 162.2 to 184.6

The 100 runs took about 19 s of CPU a sample on 6 cores, with another simulation on the machine. These 50 samples per corner are a small set against a state that four of 400 samples showed before the fix, so the operating-point scan of 400 samples under Fix is the stronger evidence that it is gone.

The earlier run, on commit b9a706a before the fix, also held every sample inside the band (33.0 to 74.5 nA), which shows how little a clean record of 50 samples says on its own.
