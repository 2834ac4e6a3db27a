read_liberty $::env(SINC3_LIB)
read_db $::env(SINC3_ODB)

# routing markers
set drc [[ord::get_db_block] findMarkerCategory DRC]
if {$drc ne "NULL"} {
    puts "sinc3 drc_markers [$drc getMarkerCount]"
}

# parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SINC3_RULES)
write_spef $::env(SINC3_SPEF)
read_spef $::env(SINC3_SPEF)

# constraints
set ::clock_tree_built 1
source $::env(SINC3_SDC)
set_propagated_clock [all_clocks]
set_operating_conditions -analysis_type on_chip_variation

# The timer keeps the reduced net models from before the SDC set loads, so the SPEF is read again.
read_spef $::env(SINC3_SPEF)

# reports
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap input_pins} -digits 3
report_tns -digits 3

puts "sinc3 setup_slack [sta::worst_slack -max]"
puts "sinc3 hold_slack [sta::worst_slack -min]"
