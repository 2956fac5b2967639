* afe: analog front end on AVDD

.subckt afe AVDD VSS WE1 WE2 VREF IBA ITEST S1 S1B S2 S2B S3 S3B DEM DEMB SUM

* bias and reference
xbias VSS IBA ib_cmr ib_core ib_amp ncas bias_afe
xvref AVDD VSS VREF vref_afe

* common-mode rejection, sensing and driving both electrodes
xcmr AVDD VSS VREF WE1 WE2 WE1 WE2 ib_cmr SUM S3 S3B DEM DEMB cmr

* regulated current conveyor, difference into SUM
xcore AVDD VSS VREF WE1 WE2 reg SUM ib_core DEM DEMB cc_core
xamp AVDD VSS VREF WE1 WE2 reg ib_amp cc_amp

* production-test current
xinject AVDD VSS ITEST WE1 WE2 S1 S1B S2 S2B inject

* start-up boost, off once each electrode is within about 40 mV of VREF
xboost AVDD VSS VREF WE1 WE2 IBA ncas boost_afe

.ends afe
