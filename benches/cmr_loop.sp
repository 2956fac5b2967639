cmr_loop: common-mode loop gain of the rejection amplifier at rest and on both ramps

.param cdl=1n
.csparam cdl_value={cdl}
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc

vscan SCAN 0 {vdd/2}

* front end with the rejection amplifier's outputs brought out
xbias 0 IBA ib_cmr ib_core ib_amp ncas bias_afe
xvref AVDD 0 VREF vref_afe
xcmr AVDD 0 VREF WE1 WE2 out1 out2 ib_cmr SUM 0 AVDD dem demb cmr
xcore AVDD 0 VREF WE1 WE2 reg SUM ib_core dem demb cc_core
xamp AVDD 0 VREF WE1 WE2 reg ib_amp cc_amp
xinject AVDD 0 ITEST WE1 WE2 0 AVDD 0 AVDD inject
xboost AVDD 0 VREF WE1 WE2 IBA ncas boost_afe

* injection in both outputs at once: series voltage, then shunt current
vinj1 WE1 out1 dc 0 ac 1
vinj2 WE2 out2 dc 0 ac 1
iinj1 0 WE1 dc 0 ac 0
iinj2 0 WE2 dc 0 ac 0

* scan background stand-in, 300 V/s across each double layer
ibg1 E1 WE1 dc 0
ibg2 E2 WE2 dc 0

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let background = 300 * cdl_value

* rest, up-ramp and down-ramp backgrounds
foreach case rest up down
  strcmp isup $case up
  strcmp isdown $case down
  alter ibg1 dc = 0
  alter ibg2 dc = 0
  if $isup = 0
    alter ibg1 dc = $&background
    alter ibg2 dc = $&background
  end
  if $isdown = 0
    alter ibg1 dc = -$&background
    alter ibg2 dc = -$&background
  end
  op
  strcmp isrest $case rest
  if $isrest = 0
    * CMR output currents from the degeneration nodes over the replica resistance
    let rrep_ohm = v(rrep) / 50n
    let iq_cmr_no1 = v(xcmr.sn1) / rrep_ohm
    let iq_cmr_no2 = v(xcmr.sn2) / rrep_ohm
    let iq_cmr_po1 = (v(avdd) - v(xcmr.sp1)) / rrep_ohm
    let iq_cmr_po2 = (v(avdd) - v(xcmr.sp2)) / rrep_ohm
    print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
    print @m.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt
  end

  alter vinj1 acmag = 1
  alter vinj2 acmag = 1
  alter iinj1 acmag = 0
  alter iinj2 acmag = 0
  ac dec 20 10 100meg
  let tv = -v(out1) / v(we1)
  set tvplot = $curplot

  alter vinj1 acmag = 0
  alter vinj2 acmag = 0
  alter iinj1 acmag = 1
  alter iinj2 acmag = 1
  ac dec 20 10 100meg
  let isource = -i(vinj1)
  let ti = -isource / (isource + 1)
  let tv_re = real({$tvplot}.tv)
  let tv_im = imag({$tvplot}.tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$case}.txt tv_re tv_im ti_re ti_im
end
.endc

.end
