startup: class-AB loops and floating sources from ramped supplies, clock held

.param tramp=10u lag=1m cdl=1n
.param ramp_time={tramp}
.param dvdd_lag={lag}
.param avdd_start={max(0, -dvdd_lag) + 10u}
.param dvdd_start={max(0, dvdd_lag) + 10u}
.csparam supplies_up={max(avdd_start, dvdd_start) + 0.9 * ramp_time}
.csparam stop_time={max(avdd_start, dvdd_start) + ramp_time + 1m}
.include benches/lib/electrodes.inc

* ramped supplies, DVDD the lag after AVDD
vavdd AVDD 0 pwl(0 0 {avdd_start} 0 {avdd_start + ramp_time} {vdd})
vdvdd DVDD 0 pwl(0 0 {dvdd_start} 0 {dvdd_start + ramp_time} {dvdd})

* bias currents follow their own supply
iiba AVDD IBA 1u
riba AVDD IBA 100meg
iibd DVDD IBD 1u
ribd DVDD IBD 100meg
iitest AVDD ITEST 200n
ritest AVDD ITEST 100meg

* solution node at AVDD/2
escan SCAN 0 AVDD 0 0.5

* clock held low
vclk clksrc 0 0
.include benches/lib/macro.inc

.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
echo "supplies_up = $&supplies_up" > plan.txt
echo "sum_limit = 1.98" >> plan.txt

save v(we1) v(we2) v(vref) v(xdut.sum) @m.xdut.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 200n $&stop_time uic
let iq_cmr_no1 = @m.xdut.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_cmr_no2 = @m.xdut.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_cmr_po1 = @m.xdut.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_cmr_po2 = @m.xdut.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_core_n11 = @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_n12 = @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_p11 = @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_core_p12 = @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata startup.txt v(we1) v(we2) v(vref) v(xdut.sum) iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 iq_core_n11 iq_core_n12 iq_core_p11 iq_core_p12
.endc

.end
