conveyor: differential input impedance of the front end at 5 kHz

.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/ota_fixture.inc
.include spice/afe.spice

* electrode branches removed, pads kept
cpad1 WE1 0 2p
cpad2 WE2 0 2p

xafe AVDD 0 WE1 WE2 VREF IBA ITEST 0 AVDD 0 AVDD 0 AVDD dem demb SUM afe

* differential test current, +i into WE1 and -i into WE2
iz1 0 WE1 dc 0 ac 1
iz2 WE2 0 dc 0 ac 1

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
op

* CMR output currents from the degeneration nodes over the replica resistance
let rrep_ohm = v(rrep) / 50n
let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
print @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

* DC headroom of the conveyor bias and amplifier output devices, Vds less 2 Vdsat
let headroom_core_mpa1_mv = 1e3 * (abs(@m.xafe.xcore.xmpa1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmpa1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_core_mpa1_mv = $&headroom_core_mpa1_mv"
let headroom_core_mpa1c_mv = 1e3 * (abs(@m.xafe.xcore.xmpa1c.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmpa1c.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_core_mpa1c_mv = $&headroom_core_mpa1c_mv"
let headroom_core_mpa2_mv = 1e3 * (abs(@m.xafe.xcore.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmpa2.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_core_mpa2_mv = $&headroom_core_mpa2_mv"
let headroom_core_mpa2c_mv = 1e3 * (abs(@m.xafe.xcore.xmpa2c.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmpa2c.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_core_mpa2c_mv = $&headroom_core_mpa2c_mv"
let headroom_core_mnb1_mv = 1e3 * (abs(@m.xafe.xcore.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmnb1.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_core_mnb1_mv = $&headroom_core_mnb1_mv"
let headroom_core_mnb1c_mv = 1e3 * (abs(@m.xafe.xcore.xmnb1c.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmnb1c.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_core_mnb1c_mv = $&headroom_core_mnb1c_mv"
let headroom_core_mnb2_mv = 1e3 * (abs(@m.xafe.xcore.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmnb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_core_mnb2_mv = $&headroom_core_mnb2_mv"
let headroom_core_mnb2c_mv = 1e3 * (abs(@m.xafe.xcore.xmnb2c.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xcore.xmnb2c.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_core_mnb2c_mv = $&headroom_core_mnb2c_mv"
let headroom_amp_mpt_mv = 1e3 * (abs(@m.xafe.xamp.xmpt.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xamp.xmpt.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_amp_mpt_mv = $&headroom_amp_mpt_mv"
let headroom_amp_mpx1_mv = 1e3 * (abs(@m.xafe.xamp.xmpx1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xamp.xmpx1.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
echo "headroom_amp_mpx1_mv = $&headroom_amp_mpx1_mv"
let headroom_amp_mnla2_mv = 1e3 * (abs(@m.xafe.xamp.xmnla2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xamp.xmnla2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_amp_mnla2_mv = $&headroom_amp_mnla2_mv"
let headroom_amp_mnlb2_mv = 1e3 * (abs(@m.xafe.xamp.xmnlb2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - 2 * abs(@m.xafe.xamp.xmnlb2.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
echo "headroom_amp_mnlb2_mv = $&headroom_amp_mnlb2_mv"

ac lin 1 5k 5k
let zin_kohm = abs(v(we1) - v(we2)) / 2e3
echo "zin_kohm = $&zin_kohm"
.endc

.end
