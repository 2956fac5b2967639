Chain over mismatch
===================

The chain rows run nominal devices, so the spread of the parts that set a reading untrimmed (the DAC's full scale and offset, the conveyor's mirrors after DEM, the CMR's split) reaches them only through each block's own mismatch row. This record runs the whole macro over device mismatch at tt, with the rejection amplifier extracted from its layout and every other block on its schematic with estimated wire loads.

``crossings/chain_mismatch.toml`` includes the sign-off configuration and adds the row ``chain_mismatch``: the chain's ``error_na`` for each of 10 mismatch samples, at most 1.5 nA. ``make chain_mismatch`` runs two windows, +10 nA on the up-ramp (sign = 1, slope = 1) and -10 nA on the down-ramp (sign = -1, slope = -1), each as the nominal run and 10 samples with fixed seeds, on 4 cores. The logs go to ``build/chain_mismatch.log`` and the figures to ``build/chain_mismatch_up/spec/values.csv`` and ``build/chain_mismatch_down/spec/values.csv``. Each window runs 11 chain transients of 10 to 20 CPU minutes, so the record takes about 4 to 7 CPU hours.

Results
-------

This record has not been run yet. When it is, give the commit and date of the run, and for each window the nominal reading error, the error of each sample, their mean and sigma, and the worst sample against 1.5 nA.
