* integrator fixture on SUM: the real OTA with Cint, and a bench resistor across Cint

xfixbias DVDD 0 IBD VCM_MOD ib_ota ib_dac bias_mod
xfixota DVDD 0 ib_ota VCM_MOD SUM VINT ota
xfixcint SUM VINT sky130_fd_pr__cap_mim_m3_1 W=22.21 L=22.21 MF=1 m=1

* DC path across Cint, with an ammeter that reads the conveyor output
rfix SUM fixmid 2meg
vsense fixmid VINT 0
