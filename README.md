# sopfscvfront

sopfscvfront is a hard-macro current front end on SKY130 for an implantable dopamine sensor. It reads the faradaic current of a carbon-fiber electrode during fast-scan cyclic voltammetry at 300 V/s, cancels the 300 nA double-layer background against a replica electrode before any gain, and returns a 1-bit delta-sigma stream at 1.28 MHz. The front end runs on AVDD (3.0 to 3.6 V, g5v0d10v5 devices) and the modulator on DVDD (1.62 to 1.98 V, 1.8 V devices).

A class-AB common-mode rejection amplifier (a folded-cascode differential-difference amplifier with floating current sources and cascode compensation) holds both working electrodes at VREF and supplies their shared background push-pull. Only the difference reaches a translinear class-AB current conveyor, which regulates the differential voltage X1 - X2 and copies I_X1 - I_X2 into the summing node of a first-order current-mode modulator (two-stage Miller integrator, StrongARM comparator, +-50 nA single-bit DAC). The design follows Ying et al., "A 26.5 pArms Neurotransmitter Front-End With Class-AB Background Subtraction", Sections II and III.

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

RESULTS_TABLE

## Use

You need ngspice, xschem, the SKY130 kit under `$PDK_ROOT` and Python 3 with the packages in `requirements.txt`. You also need `signoff`, the project's sign-off command, which runs every bench at the corners of the specification and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

Run the main job, the whole macro reading +10 nA and -10 nA on both ramps at the typical corner:

```
make chain
```

Build everything and pass the tests (the measurement tests, then `signoff run` on every configuration in `signoff/`, then the pending list):

```
make check
```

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
| TEST_DIFF, TEST_CM | digital input | 20 nA into WE1, or 20 nA into each WE pin |
| CLK | digital input | 1.28 MHz |
| BS | digital output | bitstream, valid from the falling edge of CLK to the next |

The input current is the current into WE1 from its electrode less the current into WE2. The reading of N bits is (2 ones / N - 1) x 50 nA.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/` | hand-written levels above the leaves: `afe`, `modulator`, `sopfscvfront` |
| `benches/` | ngspice decks, one for each bench of the specification |
| `scripts/` | measurement of the files that the decks write |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | design review, design failures, CPU time |
| `tests/` | tests of the measurement scripts, with their inputs in `tests/cases/` |
