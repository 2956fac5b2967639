test_states: afe operating points of the production-test windows, both DEM phases

.param cdl=100p
.csparam supply={vdd}
.include benches/lib/electrodes.inc
.include benches/lib/ota_fixture.inc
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

* DEM phase held, swapped between operating points
vdem dem 0 0
vdemb demb 0 {vdd}

* test controls at AVDD levels, all off
vs1 S1 0 0
vs1b S1B 0 {vdd}
vs2 S2 0 0
vs2b S2B 0 {vdd}
vs3 S3 0 0
vs3b S3B 0 {vdd}

xafe AVDD 0 WE1 WE2 VREF IBA ITEST S1 S1B S2 S2B S3 S3B dem demb SUM afe

.control
set num_threads=1

* zero window
op
let current = i(vsense)
echo "zero_0 = $&current" > states.txt
alter vdem dc = $&supply
alter vdemb dc = 0
op
let current = i(vsense)
echo "zero_1 = $&current" >> states.txt

* differential window: 20 nA into WE1
alter vs1 dc = $&supply
alter vs1b dc = 0
op
let current = i(vsense)
echo "differential_1 = $&current" >> states.txt
alter vdem dc = 0
alter vdemb dc = $&supply
op
let current = i(vsense)
echo "differential_0 = $&current" >> states.txt

* common-mode reference: test branch on SUM, no injection
alter vs1 dc = 0
alter vs1b dc = $&supply
alter vs3 dc = $&supply
alter vs3b dc = 0
op
let current = i(vsense)
echo "cm_reference_0 = $&current" >> states.txt
alter vdem dc = $&supply
alter vdemb dc = 0
op
let current = i(vsense)
echo "cm_reference_1 = $&current" >> states.txt

* common mode: 20 nA into each WE pin, test branch on SUM
alter vs1 dc = $&supply
alter vs1b dc = 0
alter vs2 dc = $&supply
alter vs2b dc = 0
op
let current = i(vsense)
echo "common_mode_1 = $&current" >> states.txt
alter vdem dc = 0
alter vdemb dc = $&supply
op
let current = i(vsense)
echo "common_mode_0 = $&current" >> states.txt
.endc

.end
