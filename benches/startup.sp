startup: class-AB loops and floating sources from ramped supplies, clock held

* KLU solves the whole macro in about two thirds of the time of the default sparse solver here
.option klu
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

* sequencer held in reset
vrst rstsrc 0 0
vstart startsrc 0 0

.include benches/lib/macro.inc

.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice
.include spice/sequencer.spice

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1

* keep the default bound with the sequencer's XSPICE devices in the circuit
* ngspice otherwise lowers trtol to 1 for the whole circuit when it holds an A device.
set xtrtol=7
set wr_singlescale
set wr_vecnames
echo "supplies_up = $&supplies_up" > plan.txt
echo "sum_limit = 1.98" >> plan.txt

save v(we1) v(we2) v(vref) v(xdut.sum) v(avdd) v(rrep) v(xdut.xafe.xcmr.sn1) v(xdut.xafe.xcmr.sn2) v(xdut.xafe.xcmr.sp1) v(xdut.xafe.xcmr.sp2)
save @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 200n $&stop_time uic

* CMR output currents from the degeneration nodes over the replica resistance
* The replica starts from 0 V under uic, so its resistance is taken at the end of the run.
let final_point = length(v(rrep)) - 1
let rrep_ohm = v(rrep)[final_point] / 50n
let iq_cmr_no1 = v(xdut.xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xdut.xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xdut.xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xdut.xafe.xcmr.sp2)) / rrep_ohm

* conveyor follower currents
let iq_core_n11 = @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_n12 = @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id]
let iq_core_p11 = @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_core_p12 = @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata startup.txt v(we1) v(we2) v(vref) v(xdut.sum) iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 iq_core_n11 iq_core_n12 iq_core_p11 iq_core_p12
.endc

.end
