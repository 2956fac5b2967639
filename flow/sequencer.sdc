# sequencer timing

current_design sequencer

set period 781.25
set inputs [get_ports {rst_n start bs}]
set outputs [get_ports {test_diff test_cm test_cmr done pass}]

# clock from the modulator's kit buffer, 1.28 MHz
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.02 [all_outputs]

# BS leaves a kit flip-flop on the falling edge of CLK, and the tester changes
# RST_N and START on that edge too, so each input has half a period to arrive.
set_input_delay -clock clk -clock_fall -max 10 $inputs
set_input_delay -clock clk -clock_fall -min 0 $inputs

# outputs settle by the next falling edge, where the tester strobes DONE and PASS
set_output_delay -clock clk -max [expr {$period / 2}] $outputs
set_output_delay -clock clk -min 0 $outputs

# DEM leaves its flop on the falling edge and drives only the conveyor's level shifter
set_output_delay -clock clk -clock_fall -max [expr {$period / 2}] [get_ports dem]
set_output_delay -clock clk -clock_fall -min 0 [get_ports dem]

# derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05
