* sopfscvfront: current front end macro

.subckt sopfscvfront AVDD DVDD VSS WE1 WE2 VREF IBA IBD ITEST RST_N START CLK BS DONE PASS

xafe AVDD VSS WE1 WE2 VREF IBA ITEST s1 s1b s2 s2b s3 s3b dem demb SUM afe
xmod DVDD VSS IBD CLK SUM BS modulator

* production-test sequencer on its own clock buffer
xseqclk CLK VSS VSS DVDD DVDD seq_clk sky130_fd_sc_hd__clkbuf_1
xseq DVDD VSS seq_clk RST_N START BS test_diff test_cm test_cmr DONE PASS dem_seq sequencer

* test steering: WE1 takes the current in either test, WE2 only in common mode
xsteer test_diff test_cm VSS VSS DVDD DVDD steer1 sky130_fd_sc_hd__or2_1
xshift1 AVDD DVDD VSS steer1 s1 s1b lshift
xshift2 AVDD DVDD VSS test_cm s2 s2b lshift
xshift3 AVDD DVDD VSS test_cmr s3 s3b lshift

* DEM phases of the conveyor mirrors, from the sequencer's divider
xshiftdem AVDD DVDD VSS dem_seq dem demb lshift

.ends sopfscvfront
