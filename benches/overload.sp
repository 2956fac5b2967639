overload: whole macro driven beyond full scale both ways, each followed by +10 nA

* loosen the truncation-error bound of the clocked run
* Edges set the step count. In a 452 us window at tt the conveyor current moved by 0.05 nA
* from the default bound, for two thirds of the time points and iterations.
.option trtol=15
* KLU solves the clocked macro in about four fifths of the time of the default sparse solver
.option klu
.param cdl=1n slope=1
.param vstart={vdd/2 - 0.07 * slope}
.include benches/lib/supplies.inc
.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice
.include spice/sequencer.spice

* drive plan
* Each overload holds the pin beyond 60 nA for four time constants of the Rs Cdl pole, and each
* recovery span is the row's 150 us plus one 64-bit window and two periods.
.param tau=52u burst=4u rest=10n level=80n
.param hold=214u span=202u
.param pos_on=10u
.param pos_off={pos_on + hold}
.param neg_on={pos_off + span}
.param neg_off={neg_on + hold}
.param run_stop={neg_off + span}
.csparam release_pos={pos_off}
.csparam stop_pos={neg_on}
.csparam release_neg={neg_off}
.csparam stop_neg={run_stop}
.csparam stop_time={run_stop}

* electrodes, with an ammeter in front of each pin
rre SCAN RE 1k
rs1 RE E1 50k
cdl1 E1 WE1E {cdl}
cpad1 WE1E 0 2p
vmeter1 WE1E WE1 0
rs2 RE E2 50k
cdl2 E2 WE2E {cdl}
cpad2 WE2E 0 2p
vmeter2 WE2E WE2 0

* scan at 300 V/s from the operating point
* The first nanosecond steps the scan by (Rs + 2 Rre) Cdl dV/dt, so that both double layers
* carry the ramp's background from the start and no settling of their pole is simulated.
.param precharge={slope * 52k * cdl * 300}
vscan SCAN 0 pwl(0 {vstart} 1n {vstart + precharge} {run_stop + 10u} {vstart + precharge + slope * 300 * (run_stop + 10u)})

* faradaic current: +10 nA, +80 nA, +10 nA, -80 nA, +10 nA
* Each change opens with a burst that moves the charge of Cdl1 by tau times the change within
* the burst, so that the pin current follows in a few microseconds rather than through the
* Rs Cdl pole. The burst's mean of the two levels keeps the pin's own share during the burst.
.func kick(before, after) {(after - before) * tau / burst + (before + after) / 2}
ifar E1 WE1E pwl(0 {rest}
+ {pos_on} {rest} {pos_on + 1n} {kick(rest, level)} {pos_on + burst} {kick(rest, level)} {pos_on + burst + 1n} {level}
+ {pos_off} {level} {pos_off + 1n} {kick(level, rest)} {pos_off + burst} {kick(level, rest)} {pos_off + burst + 1n} {rest}
+ {neg_on} {rest} {neg_on + 1n} {kick(rest, -level)} {neg_on + burst} {kick(rest, -level)} {neg_on + burst + 1n} {-level}
+ {neg_off} {-level} {neg_off + 1n} {kick(-level, rest)} {neg_off + burst} {kick(-level, rest)} {neg_off + burst + 1n} {rest})

* clock, 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 100n 1n 1n 389.625n 781.25n)

* time points after each comparator decision, as in the chain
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

* drive, overloads and recoveries
* The sequencer's Icarus simulation can run only once in a process, so the quiescent
* state is read from the transient's first point, its operating point.
save v(clksrc) v(bs) v(we1) v(vref) v(xdut.xmod.vint) i(vmeter1) i(vmeter2)
save v(rrep) v(avdd) v(dvdd) v(xdut.xafe.xcmr.sn1) v(xdut.xafe.xcmr.sn2) v(xdut.xafe.xcmr.sp1) v(xdut.xafe.xcmr.sp2)
save @m.xdut.xafe.xcore.xmn11.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmn12.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp11.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xdut.xafe.xcore.xmp12.msky130_fd_pr__pfet_g5v0d10v5[id]
tran 100n $&stop_time
rusage time
wrdata overload.txt v(clksrc) v(bs) v(we1) v(vref) v(xdut.xmod.vint) i(vmeter1) i(vmeter2)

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

* plan: releases, ends of their recovery spans, integrator capacitance, supply
echo "release_pos = $&release_pos" > plan.txt
echo "stop_pos = $&stop_pos" >> plan.txt
echo "release_neg = $&release_neg" >> plan.txt
echo "stop_neg = $&stop_neg" >> plan.txt
let cint_value = @c.xdut.xmod.xcint.c1[capacitance]
echo "cint = $&cint_value" >> plan.txt
let dvdd_value = v(dvdd)[0]
echo "dvdd = $&dvdd_value" >> plan.txt
.endc

.end
