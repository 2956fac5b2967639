rejection: background residual of matched electrodes on both ramps

.param cdl=1n
.option reltol=1e-4
.param vstart={vdd/2 - 0.0675}
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

.param trest=25u
.param tramp={trest + 200u}
.csparam trest={trest}
.csparam tramp={tramp}

* scan: flat for the rest window, up at 300 V/s for 450 us, back down
vscan SCAN 0 pwl(0 {vstart} {tramp} {vstart} {tramp + 450u} {vstart + 0.135} {tramp + 900u} {vstart})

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

* window plan
* The rest reading is a transient mean, because the operating point holds DEM in one phase.
let rest_start = trest
let up_open = tramp + 250e-6
let down_open = tramp + 700e-6
let run_stop = tramp + 901e-6
echo "rest_start = $&rest_start" > plan.txt
echo "up_open = $&up_open" >> plan.txt
echo "up_ideal = 0" >> plan.txt
echo "down_open = $&down_open" >> plan.txt
echo "down_ideal = 0" >> plan.txt

save i(vsense)
tran 250n $&run_stop
wrdata rejection.txt i(vsense)
.endc

.end
