test_states: afe transient through the production-test windows, switches timed as the sequencer does

.param cdl=100p
.param period=781.25n
.param gap_periods=32
.param state_periods=96
.csparam t_zero=42.2875e-6
.csparam t_stop={42.2875e-6 + 4 * 96 * 781.25e-9 + 1e-6}
.param t1={42.2875u + 1 * 96 * 781.25n}
.param t2={42.2875u + 2 * 96 * 781.25n}
.param t3={42.2875u + 3 * 96 * 781.25n}
.param t4={42.2875u + 4 * 96 * 781.25n}
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc
.include benches/lib/dem.inc
.include spice/afe.spice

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

vscan SCAN 0 {vdd/2}

* test switches at AVDD levels, 1 ns edges at the state changes
* S1 carries 20 nA into WE1 in the differential and common-mode windows, S2 into WE2 in
* the common-mode window, S3 puts the CMR test branch on SUM in the last two windows.
vs1 S1 0 pwl(0 0 {t1} 0 {t1 + 1n} {vdd} {t2} {vdd} {t2 + 1n} 0 {t3} 0 {t3 + 1n} {vdd})
vs1b S1B 0 pwl(0 {vdd} {t1} {vdd} {t1 + 1n} 0 {t2} 0 {t2 + 1n} {vdd} {t3} {vdd} {t3 + 1n} 0)
vs2 S2 0 pwl(0 0 {t3} 0 {t3 + 1n} {vdd})
vs2b S2B 0 pwl(0 {vdd} {t3} {vdd} {t3 + 1n} 0)
vs3 S3 0 pwl(0 0 {t2} 0 {t2 + 1n} {vdd})
vs3b S3B 0 pwl(0 {vdd} {t2} {vdd} {t2 + 1n} 0)

xafe AVDD 0 WE1 WE2 VREF IBA ITEST S1 S1B S2 S2B S3 S3B dem demb SUM afe

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* window plan and the fixture's time constant
let cint_value = @c.xfixcint.c1[capacitance]
echo "t_zero = $&t_zero" > plan.txt
echo "cint = $&cint_value" >> plan.txt

* SUM current through the four states
save i(vsense)
tran 50n $&t_stop
wrdata states.txt i(vsense)
.endc

.end
