Design failures
===============

Each entry is a failure met while building the macro, with its cause and its fix.

Cascode compensation into the electrode's series resistance
   In block-level double-injection runs of ``cmr`` alone (ideal VREF and bias, a 360 kohm stand-in for the conveyor), with 0.2 pF or more per cascode-compensation capacitor, the margin at Cdl = 100 pF fell from 60 to 56 degrees and the gain margin from 20 to 15 dB. Above the Rs Cdl zero the load is Rs, and the output stage's gm times Rs is about 0.05, so a Miller loop around the output stage never forms and Cc only loads the cascode node. The capacitors were cut to 5 x 5 um (about 55 fF) and the crossover is set by the input-pair gm instead.

Conveyor regulation unstable with bare pads
   In block-level double-injection runs of the conveyor alone (an ideal common-mode holder standing in for the CMR), with the 1 pF compensation capacitor of ``cc_amp`` from REG to VSS, the regulation loop had 0 to 1 degree of margin when the electrodes were removed (pads only). The capacitor was moved from REG to X1, which gives 65 degrees with bare pads and 72 degrees or more with 0.1 to 1 nF.

Conveyor random offset dominates the rejection figure
   In block-level DC runs of the conveyor alone, its offset at SUM is 0.08 nA with nominal devices. In ``signoff sim signoff/sopfscvfront.toml rejection --corner tt`` (20 mismatch samples), the rest reading has a sigma of 4.2 nA from its self-cascode mirrors (20 um2 main devices). The rejection figure, which subtracts nothing, reads 13 nA at 3 sigma against 3 nA. Not fixed yet: the mirrors need about 30 times the area or dynamic element matching, and the row stays pending.

Chain bench too slow for CI
   The first chain deck ran with ``reltol=1e-4`` and a 10 ns print step, which ngspice also takes as its largest internal step. One corner had not finished after 21 CPU minutes. In copies of the tt deck cut to 40 us, the default ``reltol`` and a 100 ns step cut the transient from 27 s to 7 s.

Noise sweep short of the band
   ``noise ... dec 20 1 5k`` ends at 4467 Hz, the last whole point of the decade grid, and the integration refused the short spectrum. The sweep now runs to 10 kHz and the integration stops at 5 kHz.

Start-up deck ignored the lag of the row
   The deck used ``lag`` only inside ``max()`` expressions, so the sign-off tool reported that the deck never uses ``{lag}``. The row's values now enter through ``.param dvdd_lag={lag}`` and ``.param ramp_time={tramp}``.
