noise: input-referred noise of the continuous-time path, 1 Hz to 5 kHz

.param cdl=1n
.csparam background=300e-9
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

* bare 1 nF from each input to the scanned node, held at mid-supply
vre RE 0 {vdd/2}
cin1 WE1 RE {cdl}
cin2 WE2 RE {cdl}

* background of either ramp, a bench source across each capacitor
ibg1 RE WE1 dc 0
ibg2 RE WE2 dc 0

xafe AVDD 0 WE1 WE2 VREF IBA ITEST 0 AVDD 0 AVDD 0 AVDD dem demb SUM afe
* DAC held in one state, sinking from SUM
xfixdac DVDD 0 ib_dac DVDD 0 SUM VCM_MOD VCM_MOD dac

* noise input: current into WE1
iin 0 WE1 dc 0 ac 1

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set filetype=ascii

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
    let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
    let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
    let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
    let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm
    print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
    print @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt
  end
  noise v(vint) iin dec 20 1 10k 1
  setplot previous
  write noise_{$case}.raw
  destroy all
end
.endc

.end
