chain: whole macro reading one 256-bit window of +-10 nA over the scan background

* loosen the truncation-error bound of the clocked run
* Edges set the step count. In a 452 us window at tt the conveyor current moved by 0.05 nA
* from the default bound, for two thirds of the time points and iterations.
.option trtol=15
* KLU solves the clocked macro in about four fifths of the time of the default sparse solver
.option klu
.param cdl=1n sign=1 slope=1
.param ramp_sign={slope}
.param current_sign={sign}

* open the window once the start has settled
* The integrator starts at the comparator's threshold, where a running modulator keeps it, and
* not at the rail where the operating point's DAC state would leave it. The front end's reading
* then settles within about 50 us, while the double layers carry the background from t = 0.
.ic v(xdut.xmod.vint)={dvdd/2}
.csparam window_open=50e-6
.csparam window_ideal={10e-9 * current_sign}
.csparam stop_time=252e-6
.param vstart={vdd/2 - 0.07 * ramp_sign}
.param vcharge={ramp_sign * 300 * cdl * 52k}
.include benches/lib/supplies.inc
.include benches/lib/electrodes.inc
.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice
.include spice/sequencer.spice

* scan at 300 V/s, up or down, with the double layers charged at once
* The step at t = 0 is the drop of the ramp's background across 50 kohm and twice across
* the 1 kohm scan resistor, the state of a triangle that has run for a while.
vscan SCAN 0 pwl(0 {vstart} 1n {vstart + vcharge} 310u {vstart + vcharge + ramp_sign * 300 * 310u})

* faradaic current across the sensing double layer
ifar E1 WE1 dc {10n * current_sign}

* clock, 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 100n 1n 1n 389.625n 781.25n)

* time points after each comparator decision
* A time step that spans a late decision can let the solver settle the flop's latches in
* the wrong state, so the corners of this source fall 3, 6, 12 and 20 ns after each rising
* clock edge, where the comparator decides, and ngspice takes short steps after each corner.
vtick tick 0 pulse(0 1 103n 3n 8n 6n 781.25n)
rtick tick 0 1meg

* sequencer idle after reset, its DEM divider running
vrst rstsrc 0 pwl(0 0 200n 0 201n {dvdd})
vstart startsrc 0 0

.include benches/lib/macro.inc

* degeneration replica, 50 nA into one CMR degeneration resistor
irrep 0 RREP 50n
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1

* keep the deck's bound with the sequencer's XSPICE devices in the circuit
* ngspice otherwise lowers trtol to 1 for the whole circuit when it holds an A device.
set xtrtol=15
set wr_singlescale
set wr_vecnames

* scan with the clock running
* The sequencer's Icarus simulation can run only once in a process, so the quiescent
* state is read from the transient's first point, its operating point.
save v(clksrc) v(bs) v(xdut.xmod.vint) i(vavdd) i(vdvdd)
save v(rrep) v(avdd) v(dvdd) v(itest) v(xdut.xafe.xcmr.sn1) v(xdut.xafe.xcmr.sn2) v(xdut.xafe.xcmr.sp1) v(xdut.xafe.xcmr.sp2)
save @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 100n $&stop_time
rusage time

* quiescent state
let itest_v = v(itest)[0]
echo "itest_v = $&itest_v"

* CMR output currents from the degeneration nodes over the replica resistance
let rrep_ohm = v(rrep)[0] / 50n
let iq_cmr_no1 = v(xdut.xafe.xcmr.sn1)[0] / rrep_ohm
let iq_cmr_no2 = v(xdut.xafe.xcmr.sn2)[0] / rrep_ohm
let iq_cmr_po1 = (v(avdd)[0] - v(xdut.xafe.xcmr.sp1)[0]) / rrep_ohm
let iq_cmr_po2 = (v(avdd)[0] - v(xdut.xafe.xcmr.sp2)[0]) / rrep_ohm
print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt

* conveyor follower currents
let core_mn11 = @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id]
let core_mn12 = @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id]
let core_mp11 = @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id]
let core_mp12 = @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
let iq_core_mn11 = core_mn11[0]
let iq_core_mn12 = core_mn12[0]
let iq_core_mp11 = core_mp11[0]
let iq_core_mp12 = core_mp12[0]
print iq_core_mn11 iq_core_mn12 iq_core_mp11 iq_core_mp12 >> iq.txt

* window plan: opening time and ideal reading
echo "window_open = $&window_open" > plan.txt
echo "window_ideal = $&window_ideal" >> plan.txt
echo "charged = 1" >> plan.txt
let vdd_value = v(avdd)[0]
let dvdd_value = v(dvdd)[0]
echo "vdd = $&vdd_value" >> plan.txt
echo "dvdd = $&dvdd_value" >> plan.txt
let cint_value = @c.xdut.xmod.xcint.c1[capacitance]
echo "cint = $&cint_value" >> plan.txt

* CMR current taken from each WE pin, positive when sinking
let rrep_ohm = v(rrep) / 50n
let cmr_out1 = (v(xdut.xafe.xcmr.sn1) - (v(avdd) - v(xdut.xafe.xcmr.sp1))) / rrep_ohm
let cmr_out2 = (v(xdut.xafe.xcmr.sn2) - (v(avdd) - v(xdut.xafe.xcmr.sp2))) / rrep_ohm
wrdata chain.txt v(clksrc) v(bs) v(xdut.xmod.vint) i(vavdd) i(vdvdd) cmr_out1 cmr_out2
.endc

.end
