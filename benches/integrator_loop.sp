integrator_loop: loop gain of the integrator OTA around Cint, SUM loaded by the front end

.param cdl=1n
.include benches/lib/supplies.inc
.include benches/lib/dem.inc
.include benches/lib/electrodes.inc
.include spice/afe.spice

vscan SCAN 0 {vdd/2}
xafe AVDD 0 WE1 WE2 VREF IBA ITEST 0 AVDD 0 AVDD 0 AVDD dem demb SUM afe

* integrator opened between the OTA output and Cint
xbias DVDD 0 IBD VCM_MOD ib_ota ib_dac bias_mod
xota DVDD 0 ib_ota VCM_MOD SUM ota_out ota
vinj cint_top ota_out dc 0 ac 1
iinj 0 cint_top dc 0 ac 0
xcint SUM cint_top sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* DC path across Cint for the operating point
rfix SUM cint_top 2meg

* comparator with its clock held, DAC held sinking
xcmp DVDD 0 0 VCM_MOD ota_out decision comparator
xdac DVDD 0 ib_dac DVDD 0 SUM VCM_MOD VCM_MOD dac

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
* CMR output currents from the degeneration nodes over the replica resistance
let rrep_ohm = v(rrep) / 50n
let iq_cmr_no1 = v(xafe.xcmr.sn1) / rrep_ohm
let iq_cmr_no2 = v(xafe.xcmr.sn2) / rrep_ohm
let iq_cmr_po1 = (v(avdd) - v(xafe.xcmr.sp1)) / rrep_ohm
let iq_cmr_po2 = (v(avdd) - v(xafe.xcmr.sp2)) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
print @m.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

ac dec 20 10 1g
let tv = -v(ota_out) / v(cint_top)
set tvplot = $curplot

alter vinj acmag = 0
alter iinj acmag = 1
ac dec 20 10 1g
let isource = -i(vinj)
let ti = -isource / (isource + 1)
let tv_re = real({$tvplot}.tv)
let tv_im = imag({$tvplot}.tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_rest.txt tv_re tv_im ti_re ti_im
.endc

.end
