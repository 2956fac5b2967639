dac: DAC source and sink currents into SUM held by the integrator

.csparam level_high={dvdd}
.include benches/lib/ota_fixture.inc

* supply and bias
vdvdd DVDD 0 {dvdd}
iibd DVDD IBD 1u
ribd DVDD IBD 100meg

* bit drive through 1 kohm, sourcing first
vbs bs_drive 0 0
vbsn bsn_drive 0 {dvdd}
rbs bs_drive BS 1k
rbsn bsn_drive BS_N 1k

* DAC on the bias_mod output, idle half dumped into VCM_MOD as in the modulator
* The ammeter vdac gives a second reading of the SUM current for the KCL check.
xdac dac_supply 0 ib_dac BS BS_N dac_out VCM_MOD VCM_MOD dac
vdac dac_out SUM 0
vdac_supply DVDD dac_supply 0

* The post script reports dac_offset_na as half of the source magnitude less the sink
* magnitude, positive when the source is the stronger, which makes a reading high.
.control
set num_threads=1

* sourcing: BS low
op
print i(vsense) i(vdac) i(vdac_supply) v(sum) v(vcm_mod) > op_source.txt

* sinking: BS high
alter vbs dc = $&level_high
alter vbsn dc = 0
op
print i(vsense) i(vdac) i(vdac_supply) v(sum) v(vcm_mod) > op_sink.txt
.endc

.end
