# sequencer slack at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(SEQUENCER_ROOT)/flow/sequencer.sdc
set_propagated_clock [all_clocks]

puts "begin slack $::env(CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "end slack $::env(CORNER)"
