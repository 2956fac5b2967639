* sequencer: production-test sequencer, Icarus co-simulation of its RTL

.subckt sequencer DVDD VSS CLK RST_N START BS TEST_DIFF TEST_CM TEST_CMR DONE PASS DEM

* sample the inputs at mid-supply
* Equal thresholds keep the digital side out of the unknown state, which Icarus
* would take as a second rising edge of the clock.
ainputs [CLK RST_N START BS] [clk_d rst_n_d start_d bs_d] sequencer_inputs
.model sequencer_inputs adc_bridge in_low=0.9 in_high=0.9

* run the RTL
alogic [clk_d rst_n_d start_d bs_d] [test_diff_d test_cm_d test_cmr_d done_d pass_d dem_d] sequencer_logic
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer/sequencer_cosim.vvp"]

* drive the outputs through kit buffers
aoutputs [test_diff_d test_cm_d test_cmr_d done_d pass_d dem_d] [test_diff_a test_cm_a test_cmr_a done_a pass_a dem_a] sequencer_outputs
.model sequencer_outputs dac_bridge out_low=0 out_high=1.8 out_undef=0 t_rise=1n t_fall=1n
xbufdiff test_diff_a VSS VSS DVDD DVDD TEST_DIFF sky130_fd_sc_hd__buf_1
xbufcm test_cm_a VSS VSS DVDD DVDD TEST_CM sky130_fd_sc_hd__buf_1
xbufcmr test_cmr_a VSS VSS DVDD DVDD TEST_CMR sky130_fd_sc_hd__buf_1
xbufdone done_a VSS VSS DVDD DVDD DONE sky130_fd_sc_hd__buf_1
xbufpass pass_a VSS VSS DVDD DVDD PASS sky130_fd_sc_hd__buf_1
xbufdem dem_a VSS VSS DVDD DVDD DEM sky130_fd_sc_hd__buf_1

.ends sequencer
