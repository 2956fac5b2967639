bist: whole macro running its production test under the sequencer, no scan

* loosen the truncation-error bound of the clocked run, as in the chain
.option trtol=15
* KLU solves the clocked macro in about four fifths of the time of the default sparse solver
.option klu
.param cdl=100p
.csparam half_dvdd={dvdd/2}
.include benches/lib/electrodes.inc
.include spice/afe.spice
.include spice/modulator.spice
.include spice/sopfscvfront.spice
.include spice/sequencer.spice

* supplies and bias currents into the pins, each with 100 Mohm across it
vavdd AVDD 0 {vdd}
vdvdd DVDD 0 {dvdd}
iiba AVDD IBA 1u
riba AVDD IBA 100meg
iibd DVDD IBD 1u
ribd DVDD IBD 100meg

* bench test current with its source resistance, taken out for the ITEST-open case
iitest AVDD ITEST 200n
ritest AVDD ITEST 100meg

* solution node held at mid-supply
vscan SCAN 0 {vdd/2}

* clock, 1 ns edges
vclk clksrc 0 pulse(0 {dvdd} 100n 1n 1n 389.625n 781.25n)

* time points after each comparator decision, as in the chain
vtick tick 0 pulse(0 1 103n 3n 8n 6n 781.25n)
rtick tick 0 1meg

* reset released at once, start after 40 us
* The operating point leaves the integrator at its rail, since the DAC holds one state with
* the clock stopped, and the modulator needs about 35 us of clock to leave it.
vrst rstsrc 0 pwl(0 0 200n 0 201n {dvdd})
vstart startsrc 0 pwl(0 0 40u 0 40.001u {dvdd} 43u {dvdd} 43.001u 0)

.include benches/lib/macro.inc

.control
set num_threads=1

* keep the deck's bound with the sequencer's XSPICE devices in the circuit
* ngspice otherwise lowers trtol to 1 for the whole circuit when it holds an A device.
set xtrtol=15
set wr_singlescale
set wr_vecnames

* four windows of 96 periods end near 342 us
save v(done) v(pass)
tran 100n 344u
echo "half_dvdd = $&half_dvdd" > plan.txt
wrdata bist.txt v(done) v(pass)
.endc

.end
