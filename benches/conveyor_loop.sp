conveyor_loop: regulation loop gain of the current conveyor

.param cdl=1n
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc

vscan SCAN 0 {vdd/2}

* front end with the regulation loop opened at REG
xbias 0 IBA ib_cmr ib_core ib_amp ncas bias_afe
xvref AVDD 0 VREF vref_afe
xcmr AVDD 0 VREF WE1 WE2 WE1 WE2 ib_cmr SUM 0 AVDD dem demb cmr
xcore AVDD 0 VREF WE1 WE2 reg_core SUM ib_core dem demb cc_core
xamp AVDD 0 VREF WE1 WE2 reg_amp ib_amp cc_amp
xinject AVDD 0 ITEST WE1 WE2 0 AVDD 0 AVDD inject
xboost AVDD 0 VREF WE1 WE2 IBA ncas boost_afe

* injection between amplifier output and conveyor control
vinj reg_core reg_amp dc 0 ac 1
iinj 0 reg_core dc 0 ac 0

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
* CMR output currents from the degeneration nodes over the replica resistance
let rrep_ohm = v(rrep) / 50n
let iq_cmr_no1 = v(xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xcmr.sp2)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
print @m.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

ac dec 20 10 100meg
let tv = -v(reg_amp) / v(reg_core)
set tvplot = $curplot

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 100meg
let isource = -i(vinj)
let ti = -isource / (isource + 1)
let tv_re = real({$tvplot}.tv)
let tv_im = imag({$tvplot}.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_rest.txt tv_re tv_im ti_re ti_im
.endc

.end
