cmr_powerup: class-AB currents of the CMR and conveyor after ramped supplies, at afe level

.param tramp=10u lag=100u cdl=1n

* supply timing, and the run to 1 ms after the later supply
.param dvdd_lag={lag}
.param avdd_start={max(0, -dvdd_lag) + 10u}
.param dvdd_start={max(0, dvdd_lag) + 10u}
.csparam supplies_up={max(avdd_start, dvdd_start) + 0.9 * tramp}
.csparam stop_time={max(avdd_start, dvdd_start) + tramp + 1m}

.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

* ramped supplies, DVDD the lag after AVDD
vavdd AVDD 0 pwl(0 0 {avdd_start} 0 {avdd_start + tramp} {vdd})
vdvdd DVDD 0 pwl(0 0 {dvdd_start} 0 {dvdd_start + tramp} {dvdd})

* bias currents follow their own supply
iiba AVDD IBA 1u
riba AVDD IBA 100meg
iibd DVDD IBD 1u
ribd DVDD IBD 100meg
iitest AVDD ITEST 200n
ritest AVDD ITEST 100meg

* solution node at AVDD/2
escan SCAN 0 AVDD 0 0.5

xafe AVDD 0 WE1 WE2 VREF IBA ITEST 0 AVDD 0 AVDD 0 AVDD dem demb SUM afe

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "supplies_up = $&supplies_up" > plan.txt

save v(we1) v(we2) v(vref) v(avdd) v(rrep) v(xafe.xcmr.sn1) v(xafe.xcmr.sn2) v(xafe.xcmr.sp1) v(xafe.xcmr.sp2)
save @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 200n $&stop_time uic

* CMR output currents from the degeneration nodes over the replica resistance
* The replica starts from 0 V under uic, so its resistance is taken at the end of the run.
let final_point = length(v(rrep)) - 1
let rrep_ohm = v(rrep)[final_point] / 50n
let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm

* conveyor follower currents
let iq_core_n11 = @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_n12 = @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_p11 = @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_core_p12 = @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata startup.txt v(we1) v(we2) v(vref) iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 iq_core_n11 iq_core_n12 iq_core_p11 iq_core_p12
.endc

.end
