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

.control
set num_threads=1

* reference window: no injection
op
print i(vsense) > reference.txt
print @m.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcmr.xmno3.msky130_fd_pr__nfet_g5v0d10v5[id] > iq.txt
print @m.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcmr.xmpo3.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt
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
