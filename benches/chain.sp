chain: whole macro reading +-10 nA over the scan background

.param cdl=1n
.param vstart={vdd/2 - 0.135}
.include benches/lib/supplies.inc
.include benches/lib/electrodes.inc
.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice

* scan: up 270 mV at 300 V/s, apex at 900 us, back down
vscan SCAN 0 pwl(0 {vstart} 900u {vstart + 0.27} 1800u {vstart})

* faradaic current across the sensing double layer, sign changed mid-ramp
ifar E1 WE1 pwl(0 10n 450u 10n 451u -10n 1350u -10n 1351u 10n)

* clock through a kit buffer, 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 100n 1n 1n 389.625n 781.25n)
xclkbuf clksrc 0 0 DVDD DVDD CLK sky130_fd_sc_hd__buf_2

* test inputs held low through their source impedance
rtdiff TEST_DIFF 0 1k
rtcm TEST_CM 0 1k
rtcmr TEST_CMR 0 1k

xdut AVDD DVDD 0 WE1 WE2 VREF IBA IBD ITEST TEST_DIFF TEST_CM TEST_CMR CLK BS sopfscvfront

* next stage on the bitstream
xbsload BS 0 0 DVDD DVDD bsload sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* quiescent state
op
let itest_v = v(itest)
echo "itest_v = $&itest_v"
print @m.xdut.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id] > iq.txt
print @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id] >> iq.txt

* window plan: name, opening time and ideal reading
echo "up_pos_open = 250e-6" > plan.txt
echo "up_pos_ideal = 10e-9" >> plan.txt
echo "up_neg_open = 700e-6" >> plan.txt
echo "up_neg_ideal = -10e-9" >> plan.txt
echo "down_neg_open = 1150e-6" >> plan.txt
echo "down_neg_ideal = -10e-9" >> plan.txt
echo "down_pos_open = 1600e-6" >> plan.txt
echo "down_pos_ideal = 10e-9" >> plan.txt
let vdd_value = v(avdd)
let dvdd_value = v(dvdd)
echo "vdd = $&vdd_value" >> plan.txt
echo "dvdd = $&dvdd_value" >> plan.txt

* scan with the clock running
save v(clksrc) v(bs) i(vavdd) i(vdvdd)
save @m.xdut.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 100n 1801u

* CMR current taken from each WE pin, positive when sinking
* The kit's PMOS reports a positive drain current when it sources, so the sink is N less P.
let cmr_out1 = @m.xdut.xafe.xcmr.xmno1.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xafe.xcmr.xmpo1.msky130_fd_pr__pfet_g5v0d10v5[id]
let cmr_out2 = @m.xdut.xafe.xcmr.xmno2.msky130_fd_pr__nfet_g5v0d10v5[id] - @m.xdut.xafe.xcmr.xmpo2.msky130_fd_pr__pfet_g5v0d10v5[id]
wrdata chain.txt v(clksrc) v(bs) i(vavdd) i(vdvdd) cmr_out1 cmr_out2
.endc

.end
