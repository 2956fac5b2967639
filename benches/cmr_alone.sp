cmr_alone: rejection amplifier alone driving both electrode models, common-mode loop at rest and on both ramps

.param cdl=1n
.param replica_current=50n
.csparam cdl_value={cdl}
.csparam replica_value={replica_current}
.include benches/lib/electrodes.inc

* supply and solution node
vavdd AVDD 0 {vdd}
vscan SCAN 0 {vdd/2}

* bias sink of bias_afe's IB_CMR output (1 uA x 2/10)
* The 1 Gohm stands for the cascoded mirror's output resistance and adds about 1% to the pin current.
iib IB 0 200n
rib IB 0 1g

* reference as vref_afe gives it, half its divider and its decoupling capacitor
* Keep the capacitor. Without it VREF is a high-impedance node inside the loop, and the margin
* at ff_hot and 100 pF falls from 54 to 47.5 degrees.
vvref vref_source 0 {vdd/2}
xrvref vref_source VREF 0 sky130_fd_pr__res_high_po W=0.35 L=1400 mult=1 m=1
xcvref VREF 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=10 m=10

* test branch off, its output held at SUM's voltage
vsum SUM 0 0.9
vs3 S3 0 0
vs3b S3B 0 {vdd}

* branch exchange held in one phase
vdem DEM 0 {vdd}
vdemb DEMB 0 0

xcmr AVDD 0 VREF WE1 WE2 out1 out2 IB SUM S3 S3B DEM DEMB cmr

* conveyor stand-in across the electrodes
* The conveyor gives the electrodes' differential mode its only DC path. Its input impedance is
* about 2.4 kohm per input at 5 kHz, so 4.8 kohm is placed from WE1 to WE2. It carries no
* common-mode current, so the loop measured here is the rejection amplifier's alone.
rconveyor WE1 WE2 4.8k

* injection in both outputs at once: series voltage, then shunt current
vinj1 WE1 out1 dc 0 ac 1
vinj2 WE2 out2 dc 0 ac 1
iinj1 0 WE1 dc 0 ac 0
iinj2 0 WE2 dc 0 ac 0

* scan background stand-in, 300 V/s across each double layer
ibg1 E1 WE1 dc 0
ibg2 E2 WE2 dc 0

* replica of the degeneration resistors, which turns their drops into branch currents
irep 0 RREP {replica_current}
xrrep RREP 0 0 sky130_fd_pr__res_high_po W=1.41 L=4232

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let background = 300 * cdl_value

* rest, up-ramp and down-ramp backgrounds
foreach case rest up down
  echo "cmr_alone: $case"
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

  * output-branch currents from the degeneration drops, at rest
  strcmp isrest $case rest
  if $isrest = 0
    let replica_ohm = v(rrep) / replica_value
    let iq_cmr_no1 = v(xcmr.sn1) / replica_ohm
    let iq_cmr_no2 = v(xcmr.sn2) / replica_ohm
    let iq_cmr_po1 = (v(avdd) - v(xcmr.sp1)) / replica_ohm
    let iq_cmr_po2 = (v(avdd) - v(xcmr.sp2)) / replica_ohm
    print iq_cmr_no1 iq_cmr_no2 iq_cmr_po1 iq_cmr_po2 > iq.txt
  end

  alter vinj1 acmag = 1
  alter vinj2 acmag = 1
  alter iinj1 acmag = 0
  alter iinj2 acmag = 0
  ac dec 20 10 100meg
  let tv = -v(out1) / v(we1)
  set tvplot = $curplot

  alter vinj1 acmag = 0
  alter vinj2 acmag = 0
  alter iinj1 acmag = 1
  alter iinj2 acmag = 1
  ac dec 20 10 100meg
  let isource = -i(vinj1)
  let ti = -isource / (isource + 1)
  let tv_re = real({$tvplot}.tv)
  let tv_im = imag({$tvplot}.tv)
  let ti_re = real(ti)
  let ti_im = imag(ti)
  wrdata loop_{$case}.txt tv_re tv_im ti_re ti_im
end
.endc

.end
