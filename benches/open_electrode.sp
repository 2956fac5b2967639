open_electrode: front end with one electrode open, on either ramp

.param cdl=1n open=2 slope=1
.param vstart={vdd/2 - 0.07 * slope}
.csparam connected={3 - open}
.csparam settled=50e-6
.csparam stop_time=150e-6
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

* electrodes, the open one with a broken lead and its pad left on the pin
rre SCAN RE 1k
rs1 RE E1 {open == 1 ? 1e12 : 50k}
cdl1 E1 WE1 {cdl}
cpad1 WE1 0 2p
rs2 RE E2 {open == 2 ? 1e12 : 50k}
cdl2 E2 WE2 {cdl}
cpad2 WE2 0 2p

* scan at 300 V/s from the operating point
* The first nanosecond steps the scan by (Rs + Rre) Cdl dV/dt, so that the connected double
* layer carries the ramp's background from the start and no settling of its pole is simulated.
vscan SCAN 0 pwl(0 {vstart} 1n {vstart + slope * 51k * cdl * 300} 160u {vstart + slope * (51k * cdl * 300 + 300 * 160u)})

xafe AVDD 0 WE1 WE2 VREF IBA ITEST 0 AVDD 0 AVDD 0 AVDD dem demb SUM afe

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* quiescent state
op
* CMR output currents from the degeneration nodes over the replica resistance
let rrep_ohm = v(rrep) / 50n
let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
print @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

* plan: connected pin and end of settling
echo "connected = $&connected" > plan.txt
echo "settled = $&settled" >> plan.txt

save v(we1) v(we2) v(vref) v(sum)
tran 100n $&stop_time
rusage time
wrdata open_electrode.txt v(we1) v(we2) v(vref) v(sum)
.endc

.end
