open_electrode: whole macro on the up-ramp with the replica electrode open

* loosen the truncation-error bound of the clocked run
* Edges set the step count. In a 452 us window at tt the conveyor current moved by 0.05 nA
* from the default bound, for two thirds of the time points and iterations.
.option trtol=15
.param cdl=1n
.param vstart={vdd/2 - 0.07}
.include benches/lib/supplies.inc
.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice
.include spice/sequencer.spice

* sensing electrode only, the replica pin left with its pad
rre SCAN RE 1k
rs1 RE E1 50k
cdl1 E1 WE1 {cdl}
cpad1 WE1 0 2p
cpad2 WE2 0 2p

* up-ramp from the operating point
vscan SCAN 0 pwl(0 {vstart} 260u {vstart + 300 * 260u})
ifar E1 WE1 dc 10n

* clock, 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 100n 1n 1n 389.625n 781.25n)

* sequencer held in reset
vrst rstsrc 0 0
vstart startsrc 0 0

.include benches/lib/macro.inc

.control
set num_threads=1

* keep the deck's bound with the sequencer's XSPICE devices in the circuit
* ngspice otherwise lowers trtol to 1 for the whole circuit when it holds an A device.
set xtrtol=15
set wr_singlescale
set wr_vecnames
echo "settled = 150e-6" > plan.txt

save v(we1) v(vref)
tran 100n 250u
wrdata open_electrode.txt v(we1) v(vref)
.endc

.end
