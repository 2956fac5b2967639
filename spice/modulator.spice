* sopfscvfront current-mode modulator
.subckt modulator DVDD VSS IBD CLK SUM BS

* bias the blocks and integrate SUM on Cint
xbias DVDD VSS IBD VCM_MOD IB_OTA IB_DAC bias_mod
xota DVDD VSS IB_OTA VCM_MOD SUM VINT ota
xcint SUM VINT sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* buffer and invert the clock
xclkbuf CLK VSS VSS DVDD DVDD CLKB sky130_fd_sc_hd__clkbuf_1
xclkinv CLKB VSS VSS DVDD DVDD CLKN sky130_fd_sc_hd__clkinv_1

* delay the comparator clock by a few ns
* DEC then moves only after the flop has settled on its inactive edge. A transient step that
* spans both events can otherwise flip Q in mid-period.
xdly1 CLKB VSS VSS DVDD DVDD CLKD1 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly2 CLKD1 VSS VSS DVDD DVDD CLKD2 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly3 CLKD2 VSS VSS DVDD DVDD CLKD3 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly4 CLKD3 VSS VSS DVDD DVDD CLKD4 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly5 CLKD4 VSS VSS DVDD DVDD CLKD5 sky130_fd_sc_hd__clkdlybuf4s50_1
xdly6 CLKD5 VSS VSS DVDD DVDD CLKD sky130_fd_sc_hd__clkdlybuf4s50_1

* decide on the rising edge, update the DAC on the falling edge
xcmp DVDD VSS CLKD VCM_MOD VINT DEC comparator
xdff CLKN DEC VSS VSS DVDD DVDD Q Q_N sky130_fd_sc_hd__dfxbp_1
xbuf Q VSS VSS DVDD DVDD BS sky130_fd_sc_hd__buf_2

* dump the idle DAC half into VCM_MOD
* SUM follows VCM_MOD through the OTA, so the switch nodes see the same voltage in either state.
xdac DVDD VSS IB_DAC Q Q_N SUM VCM_MOD VCM_MOD dac
.ends
