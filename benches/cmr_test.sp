cmr_test: CMR test branch on SUM, common-mode window less its reference

.param cdl=100p
.csparam supply={vdd}
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

vscan SCAN 0 {vdd/2}

* test controls at AVDD levels, test branch on SUM
vs1 S1 0 0
vs1b S1B 0 {vdd}
vs2 S2 0 0
vs2b S2B 0 {vdd}
vs3 S3 0 {vdd}
vs3b S3B 0 0

xafe AVDD 0 WE1 WE2 VREF IBA ITEST S1 S1B S2 S2B S3 S3B dem demb SUM afe

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1

* reference window: no injection
op
print i(vsense) > reference.txt

* CMR output currents from the degeneration nodes over the replica resistance
* The test branch ends at EN3 and EP3, which are not labelled. They sit at the rails only
* while S3 is high, as it is here, so the rail is taken for them.
let rrep_ohm = v(rrep) / 50n
let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_no3 = v(xafe.xcmr.sn3) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm
let iq_cmr_po3 = (v(avdd) - v(xafe.xcmr.sp3)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_no3 iq_cmr_po1 iq_cmr_po2 iq_cmr_po3 > iq.txt
print @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

* common-mode window: 20 nA into each WE pin
alter vs1 dc = $&supply
alter vs1b dc = 0
alter vs2 dc = $&supply
alter vs2b dc = 0
op
print i(vsense) > common_mode.txt
.endc

.end
