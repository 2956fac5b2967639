exchange: background residual with the CMR's branch exchange running or frozen in one phase

.param cdl=1n
.param exchange=0
.option reltol=1e-4
.param vstart={vdd/2 - 0.0675}
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc

.param trest=25u
.param tramp={trest + 200u}
.csparam trest={trest}
.csparam tramp={tramp}

* scan: flat for the rest window, up at 300 V/s for 450 us, back down
vscan SCAN 0 pwl(0 {vstart} {tramp} {vstart} {tramp + 450u} {vstart + 0.135} {tramp + 900u} {vstart})

* exchange phase of the CMR alone: 0 runs it with the conveyor's DEM, 1 and -1 hold one phase
.param exchange_low={exchange > 0.5 ? vdd : 0}
.param exchange_high={exchange < -0.5 ? 0 : vdd}
vxdemsrc xdemsrc 0 pulse({exchange_low} {exchange_high} 0 1n 1n {25u - 1n} 50u)
vxdembsrc xdembsrc 0 pulse({vdd - exchange_low} {vdd - exchange_high} 0 1n 1n {25u - 1n} 50u)
rxdem xdemsrc xdem 1k
rxdemb xdembsrc xdemb 1k

* front end as afe builds it, with the exchange phases brought out
xbias 0 IBA ib_cmr ib_core ib_amp ncas bias_afe
xvref AVDD 0 VREF vref_afe
xcmr AVDD 0 VREF WE1 WE2 WE1 WE2 ib_cmr SUM 0 AVDD xdem xdemb cmr
xcore AVDD 0 VREF WE1 WE2 reg SUM ib_core dem demb cc_core
xamp AVDD 0 VREF WE1 WE2 reg ib_amp cc_amp
xinject AVDD 0 ITEST WE1 WE2 0 AVDD 0 AVDD inject
xboost AVDD 0 VREF WE1 WE2 IBA ncas boost_afe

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
let iq_cmr_no1 = v(xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xcmr.sp2)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
print @m.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

* window plan, as the rejection bench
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
