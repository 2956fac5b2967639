# sopfscvfront

sopfscvfront is a hard-macro current front end on SKY130 for an implantable dopamine sensor. It reads the faradaic current of a carbon-fiber electrode during fast-scan cyclic voltammetry at 300 V/s, cancels the 300 nA double-layer background against a replica electrode before any gain, and returns a 1-bit delta-sigma stream at 1.28 MHz. The front end runs on AVDD (3.0 to 3.6 V, g5v0d10v5 devices) and the modulator on DVDD (1.62 to 1.98 V, 1.8 V devices).

A class-AB common-mode rejection amplifier (a folded-cascode differential-difference amplifier with floating current sources and cascode compensation) holds both working electrodes at VREF and supplies their shared background push-pull. Only the difference reaches a translinear class-AB current conveyor, which regulates the differential voltage X1 - X2 and copies I_X1 - I_X2 into the summing node of a first-order current-mode modulator (two-stage Miller integrator, StrongARM comparator, +-50 nA single-bit DAC). The design follows Ying et al., "A 26.5 pArms Neurotransmitter Front-End With Class-AB Background Subtraction", Sections II and III.

Every 1:1 mirror of the conveyor uses dynamic element matching: a divide-by-64 of kit flip-flops in the modulator swaps the two lower devices of each self-cascode mirror at 20 kHz, at intermediate nodes that sit at the same voltage in either role, so each mirror's error alternates in sign and cancels over every 256-bit window (four DEM periods). Each conveyor input carries a 200 kohm, 87 pF damping network, which keeps both loops stable when an electrode is open. A third push-pull branch of the CMR, matched to the two that drive the electrodes, reaches SUM through a switch during production test, so that a test can see the CMR's own output current.

```
 RE --Rs--Cdl-- WE1 --+-- cmr OUT1          cmr: senses (WE1+WE2)/2 - VREF,
                      +-- cc_core X1 --+         drives both outputs alike
 RE --Rs--Cdl-- WE2 --+-- cmr OUT2     |  cc_amp: drives REG from X2 - X1
                      +-- cc_core X2 --+
                                       v  I_X1 - I_X2
   DAC (+-50 nA) ----------------->  SUM --> OTA + Cint --> StrongARM (CLK rise)
        ^                                                      |
        +------------- DFF (CLK fall) <------------------------+--> BS
```

## Results

These figures come from `.ci/run` on a clean clone of commit cecd598 with an empty HOME, on 2026-12-21 (38.8 minutes on 8 cores, its `build/signoff/sopfscvfront/spec/table.md` and `build/signoff/cmr/spec/values.csv`). A second clean-clone run, on commit 930dbef after the crossings were recorded, gave the same figures in 41.4 minutes. The rejection amplifier is simulated from its drawn layout, extracted with wiring capacitance, and every other block from its schematic with estimated wire loads, at the corners tt, ss_cold and ff_hot. Because the other blocks are not drawn, signoff reports each row as met on the schematic. The schematic column repeats the run on commit 10f9794, made before the layout. Between the two runs the CMR's input-pair tails grew from 20 to 21 mirror units and VREF's divider was halved (`doc/failures.rst`), which accounts for most of the change in power and start-up time. The last five rows are the project's own (`doc/design_review.rst` gives their reasons). The error model and the production-test sequencer have been added since that run. Their figures from `signoff sim` are in `doc/model.rst` and in the sequencer's section below. Sign-off ends SIGNOFF OPEN.

| Row | Limit | Unit | Schematic, worst (10f9794) | Extracted CMR, worst (cecd598) | Where (cecd598) | Status |
|---|---|---|---|---|---|---|
| Background residual, matched electrodes, 200 us mid-ramp, both directions (mean and 3 sigma) | at least -3, at most 3 | nA | 2.6086 | 2.395 | ff_hot, 3sigma of 20 samples | met |
| Background residual at 55 dB of rejection (mean and 3 sigma) | at least -0.53, at most 0.53 | nA | 2.6086 | 2.395 | ff_hot, 3sigma of 20 samples | missed (stretch) |
| Chain reading of +-10 nA over the 300 nA background, mean of 256 bits, error at typical | at most 1.5 | nA | 0.625 | 0.54688 | tt sign=-1 slope=-1 | met |
| Chain reading of +-10 nA over the 300 nA background, mean of 256 bits, error | at most 1.5 | nA | 0.625 | 0.625 | ss_cold sign=-1 slope=1 | met |
| Power from both supplies with scan and clock running | at most 60 | uW | 31.753 | 33.034 | tt sign=1 slope=-1 | met |
| Rejection amplifier common-mode loop phase margin, 0.1 to 1 nF per electrode | at least 55 | deg | 57.67 | 55.896 | ff_hot cdl=100p | met |
| Conveyor regulation loop phase margin, 0.1 to 1 nF per electrode | at least 45 | deg | 72.52 | 72.414 | ff_hot cdl=100p | met |
| Integrator OTA loop phase margin | at least 45 | deg | 80.513 | 79.902 | ff_hot | met |
| Class-AB loops and floating sources settled after supply ramps in either order | at most 500 | us | 439.58 | 298.09 | ss_cold lag=-1m tramp=10u | met |
| Conveyor differential input impedance per input at 5 kHz | at most 10 | kohm | 2.4128 | 2.4127 | ff_hot | met |
| Input-referred noise, 1 Hz to 5 kHz, 1 nF per input (.noise estimate of the continuous-time path) | at most 300 | pA | 109.78 | 109.82 | ss_cold | met |
| Input-referred noise, stretch | at most 150 | pA | 109.78 | 109.82 | ss_cold | met (stretch) |
| CMR test branch, common-mode window less its reference | at least -30, at most -10 | nA | -23.418 | -23.234 | ff_hot sample 10 | met |
| DAC source less sink, halved (3 sigma) | at least -0.9, at most 0.9 | nA | -0.55015 | -0.55015 | ss_cold, 3sigma of 20 samples | met |
| Reading back within 1.5 nA of the pin current after +-80 nA (1.6 times full scale), 64-bit windows | at most 150 | us | 37.679 | 37.679 | tt | met |
| WE1 ripple after an overload, peak to peak over 100 us | at most 5 | mV | 0.42782 | 0.40647 | ss_cold | met |
| WE1 ripple with the replica electrode open, peak to peak over 100 us | at most 5 | mV | 0.44066 | 0.41562 | ff_hot | met |

The drawn rejection amplifier has its own configuration, `signoff/cmr.toml`, with DRC, LVS and one row on the block alone. That row is not met and stands in `signoff/pending` (see the layout section below).

| Row | Limit | Unit | Extracted, worst (cecd598) | Where | Status |
|---|---|---|---|---|---|
| Common-mode loop phase margin of the extracted rejection amplifier driving both electrode models, 0.1 to 1 nF per electrode, at rest and on both ramps | at least 55 | deg | 51.925 | ff_hot cdl=100p | missed, pending |

The chain's worst readings (0.625 nA) come from changes of the bitstream in mid-period that the simulator makes within large time steps (`doc/failures.rst`). The crossings of the specification's ranges are in `doc/crossings.rst`. Before the layout, a 200-sample rejection run at tt on the schematic (`make rejection200`) gave 2.58 nA for mean and 3 sigma, with 0.85 nA sigma.

## Layout of the rejection amplifier

The core of `cmr` is drawn by a Magic script, `layout/cmr.tcl`, with the degeneration resistor arrays in `layout/cmr_resistors.tcl`. `make layout` writes `build/layout/cmr.gds`, which is not committed, and every bench of `signoff/sopfscvfront.toml` simulates the netlist that Magic extracts from it, with wiring capacitance. The picture below is made by `make plots` (`scripts/layout_plot.py`) from that GDS.

Every device is a cell of the kit's Magic generators in its own guard ring. Devices sit in rows, and each row has a wiring channel below it: a terminal drops on metal2 to its net's metal3 track, and a net that reaches more than one channel, or leaves the cell, climbs a metal4 spine on the right. The rows end flush against the spines, with the devices of the high-impedance nodes (FOLDR, FOLDL, VP, VN, TPR, TPL, NA, NB) and their spines nearest to each other.

| Part | How it is drawn for matching |
|---|---|
| Degeneration resistors | two arrays of 82 columns, each resistor 20 series segments of 211.6 um, in the order A B C D D C B A repeated ten times, a dummy at each end, a p-tap ring |
| Output devices | one finger each, the two electrode branches either side of the reference device, the test branch outside them, a dummy at each end of the row |
| Input pairs | A B B A in the well of each tail (TAIL1, TAIL2), a dummy at each end |
| Tail sources and folding sinks | each split in two halves, crossed over two rows |
| Compensation | four 5 x 5 um cap_mim_m3_1 |

| Check | Result |
|---|---|
| Size | 411 x 640 um, 0.257 mm2 with the ring implant |
| DRC (Magic full rules and the kit's KLayout deck) | no error |
| LVS (netgen) | match |
| Labelled on metal4 | every port, and SN1, SN2, SN3, SP1, SP2, SP3 for the quiescent guards |
| Planted fault | `tests/faults/cmr_output_source_swap.patch`, which fails LVS |

`signoff/cmr.toml` signs off the drawn block alone. Its one row is the common-mode loop phase margin with the CMR alone driving both electrode models (`benches/cmr_alone.sp`). It reads 51.9 degrees at ff_hot with 100 pF electrodes against 55, and stands in `signoff/pending` after three attempts (`doc/failures.rst`). In the whole front end the conveyor's input networks add phase, and `cmr_stability` is met.

![Layout of the rejection amplifier](doc/cmr_layout.png)

## Production-test sequencer

The sequencer (`rtl/sequencer.sv`) runs the production test on the kit's standard cells. A rising edge of START, taken through a two-stage synchroniser, starts four windows in turn, each a 32-bit settling gap and then a 64-bit count of the ones of BS sampled on the rising edge of CLK. DONE is then asserted, with PASS when the differential step and the common-mode step both lie within their thresholds. A new edge of START restarts the test from the zero window, and RST_N clears it at once.

| Window | Test controls asserted | Count kept as |
|---|---|---|
| zero | none | reference of the differential step |
| differential | TEST_DIFF | differential, less zero |
| common-mode reference | TEST_CMR | reference of the common-mode step |
| common mode | TEST_CM, TEST_CMR | common mode, less its reference |

| Parameter | Default | Unit |
|---|---|---|
| GAP_BITS | 32 | bits |
| WINDOW_BITS | 64 | bits |
| DIFF_MIN, DIFF_MAX | 7, 22 | ones |
| CM_MIN, CM_MAX | -21, -7 | ones |

The test controls change just after a rising edge of CLK. TEST_DIFF is asserted on the 98th rising edge after the one that first samples START high. The tester must change RST_N and START on the falling edge of CLK, as BS does, because the flow times them as inputs of that edge.

`make bitstreams` writes the testbench's inputs to `build/sequencer/` with `model/bitstreams.py`. Each scenario is one file with a line for every clock period: RST_N, START and BS as driven, then the five outputs expected after the next rising edge. BS comes from the behavioural modulator fed with the mean SUM current of each window. `verdicts.txt` lists the window counts and the verdict of every run.

| Scenario | Chip or stimulus | Verdicts |
|---|---|---|
| good | 0 nA, +20 nA, +3 nA standing, 3 - 20 nA, run twice | PASS, PASS |
| itest_open | no test current in any window | FAIL |
| dead_cmr | common mode equal to its reference | FAIL |
| diff_reversed, cmr_reversed | a test current of the wrong sign | FAIL |
| standing_high, standing_low | +16 or -16 nA standing in the CMR's test branch | PASS |
| reset_mid_test | reset in the differential window, then a new test | PASS |
| restart_mid_test | START again in the common-mode window | PASS |
| bounds_low, bounds_high | placed bits at each threshold, with ones on the edges of the windows | PASS |
| below_diff_min, above_diff_max, above_cm_max, below_cm_min | placed bits one count beyond each threshold | FAIL |

The testbench (`tests/sequencer/sequencer_tb.sv`, Icarus) replays every file with CLK at 781.25 ns, checks every output in every period and every verdict, and counts a missing, short or garbled file as a failure. The reset test (`tests/sequencer/sequencer_reset.sv`) asserts RST_N with CLK, START and BS unknown, then runs whole tests, one with START high as reset is released, and counts every unknown output. `flow/run.sh` takes the sequencer through the stock OpenROAD flow on sky130hd in `build/flow/`, repairing the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners with a 0.1 ns hold margin and a 5% derate, then times each corner alone on the routed layout.

These figures come from `signoff sim signoff/sopfscvfront.toml BENCH --corner tt` for each of the three benches, not yet from a whole CI run. The flow took 82 s of wall time and 115 s of CPU.

| Row | Limit | Figure |
|---|---|---|
| Testbench failed checks (36,615 checks) | at most 0 | 0 |
| Reset test unknown outputs (992 samples of five outputs) | at most 0 | 0 |
| Routing violations | at most 0 | 0 |
| Setup slack, slow corner | at least 0 ns | 373.76 ns |
| Hold slack, slow corner | at least 0 ns | 0.594 ns |
| Setup slack, fast corner | at least 0 ns | 378.59 ns |
| Hold slack, fast corner | at least 0 ns | 0.144 ns |

The planted fault `tests/faults/sequencer_cm_reference_swap.patch` takes the common-mode step against the zero window. Applied to a copy of the project, it gives 76 failed checks, because a chip with 16 nA standing in the test branch then reads as a dead CMR.

## Use

You need ngspice, xschem, Magic, the SKY130 kit under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. The sequencer also needs Icarus Verilog, Yosys, OpenROAD and the OpenROAD flow scripts under `$FLOW_HOME`. You also need `signoff`, the project's sign-off command, which runs every bench at the corners of the specification and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Run the main job, the whole macro reading +10 nA and -10 nA on both ramps at the typical corner:

```
make chain
```

Build everything and pass the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make check
```

Three longer records run outside CI, and their results are kept in `doc/`:

| Target | What it runs |
|---|---|
| `make rejection200` | the rejection bench over 200 mismatch samples at tt |
| `make crossings` | each block's shortest bench, and one chain window, at the corners where the specification's ranges cross (`doc/crossings.rst`) |
| `make dem_pump` | the nominal chain at ff_hot with DEM running and frozen in either phase |

## Pins

| Pin | Type | Function |
|---|---|---|
| AVDD | supply | 3.0 to 3.6 V |
| DVDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| WE1, WE2 | analog | sensing and replica working electrodes, held at VREF |
| VREF | analog output | AVDD/2 for the scan generator, no load allowed |
| IBA | bias input | 1 uA into the pin |
| IBD | bias input | 1 uA into the pin |
| ITEST | bias input | 200 nA into the pin |
| CLK | digital input | 1.28 MHz |
| RST_N | digital input | resets the production-test sequencer when low |
| START | digital input | a rising edge starts the production test |
| BS | digital output | bitstream, valid from the falling edge of CLK to the next |
| DONE | digital output | high once the production test has finished |
| PASS | digital output | verdict of the production test, valid while DONE is high |

The input current is the current into WE1 from its electrode less the current into WE2. The reading of N bits is (2 ones / N - 1) x 50 nA.

## Production test

The macro holds its own production-test sequencer (`rtl/sequencer.sv`), which drives the test switches of the injector and of the CMR's test branch. While RST_N is low, and before START or after the test, every test switch is open. With CLK running, a rising edge of START begins four windows in turn. Each window is a 32-bit settling gap followed by a count of the ones of BS over 64 bits, sampled on the rising edge of CLK. DONE rises about 387 clock periods (302 us) after START and stays high, and PASS then holds the verdict.

| Window | Test switches | Model's SUM current at tt (nA) | Model's count at tt |
|---|---|---|---|
| zero | none | 0.08 | 32 |
| differential | 20 nA into WE1 | 22.39 | 46 |
| common-mode reference | CMR test branch on SUM | 1.75 | 33 |
| common mode | 20 nA into each WE pin, test branch on SUM | -20.55 | 19 |

The chip passes when the differential count less the zero count lies within 7 to 22 and the common-mode count less its reference within -21 to -7. The reference window cancels the standing current that each CMR branch carries when the two loops' common-mode set points differ, so that a good chip can never read like one whose CMR gives no output current. The bounds are parameters of the sequencer instance in `rtl/sequencer_cosim.sv`. They sit about 7 counts from the model's steps at every corner, and from the zero step of a chip with ITEST open or a dead CMR output stage:

| Corner | Differential step | Common-mode step | ITEST open | CMR output stage dead |
|---|---|---|---|---|
| tt | +14 | -14 | 0, 0 | +14, 0 |
| ss_cold | +14 | -13 | 0, 0 | +14, 0 |
| ff_hot | +15 | -14 | 0, 0 | +15, 0 |

The model (`model/production_test.py`) takes the SUM current of each window from operating points of the afe, with 100 pF electrodes, both DEM phases averaged, and feeds it to the behavioural modulator for 96 periods a window.

In simulation the sequencer's RTL runs inside ngspice in a `d_cosim` instance under Icarus Verilog (`spice/sequencer.spice`). `make cosim` compiles it into `build/sequencer/`, and every bench of the macro needs it. Icarus can run only once in an ngspice process, so a deck of the macro holds a single analysis and reads its operating point from the first point of its transient. The `bist` bench runs the whole macro, with the CMR extracted, in three cases: as built, with ITEST open (the bench's source and its 100 Mohm taken out), and with the CMR's output stage dead. In the last case the sources of the six output devices (both electrode branches and the test branch) are cut from their degeneration nodes SN1 to SN3 and SP1 to SP3, so that no output device carries current. The bench releases RST_N at once and raises START after 40 us, because the operating point leaves the integrator at its rail. It prints each run's window counts beside the model's, and `bist.agree` is 1 only when the verdicts are PASS, FAIL and FAIL on both sides and every count lies within 2 of the model's.

The table gives the counts of the transistor runs, with the model's in parentheses where they differ.

| Corner | Case | Zero | Differential | Common-mode reference | Common mode | Verdict |
|---|---|---|---|---|---|---|
| tt | as built | 31 (32) | 47 (46) | 34 (33) | 19 | PASS |
| tt | ITEST open | 31 (32) | 32 | 33 | 33 | FAIL |
| tt | CMR output stage dead | 32 | 47 (46) | 33 (32) | 40 (32) | FAIL |
| ss_cold | as built | 33 (32) | 47 (46) | 32 | 19 | PASS |
| ss_cold | ITEST open | 32 | 31 (32) | 33 (32) | 33 (32) | FAIL |
| ss_cold | CMR output stage dead | 32 | 46 | 32 | 36 (32) | FAIL |
| ff_hot | as built | 32 | 47 | 32 (33) | 19 | PASS |
| ff_hot | ITEST open | 32 | 32 | 33 (34) | 33 (34) | FAIL |
| ff_hot | CMR output stage dead | 32 | 46 (47) | 32 | 41 (32) | FAIL |

The verdicts agree with the model's everywhere, but the common-mode window of the dead output stage does not. Without the CMR only the conveyor's followers hold the electrodes' common mode, so the 20 nA into each pin charges the 100 pF double layers slowly. At tt both WE pins rise from 0.6 to 8 mV above VREF across that window, against 11.7 mV at the operating point, and the window reads +14 nA where the operating point gives 0.1 nA. `bist_agreement` therefore stands in `signoff/pending`.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `rtl/` | the production-test sequencer in SystemVerilog |
| `model/` | the behavioural modulator and the sequencer testbench's bitstreams |
| `flow/` | the sequencer's OpenROAD flow script, constraints and slack report |
| `spice/` | hand-written levels above the leaves: `afe`, `modulator`, `sopfscvfront`, and the sequencer's co-simulation `sequencer` |
| `layout/` | Magic scripts that draw the rejection amplifier's core |
| `benches/` | ngspice decks, one for each bench of the specification |
| `scripts/` | measurement of the files that the decks write, and the layout picture |
| `model/` | the error and noise model, its block simulations and its command bench (equations in `doc/datasheet.rst`) |
| `signoff/` | the configurations of the macro and of the drawn rejection amplifier, the locked limits and the pending list |
| `crossings/` | the corners where the specification's ranges cross, for `make crossings` |
| `doc/` | design review, design failures, CPU time, crossings, layout picture |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/`, the sequencer's testbench and reset test in `tests/sequencer/`, and planted faults in `tests/faults/` |
