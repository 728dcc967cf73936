# CORNER
set liberty_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
set rules_dir $::env(PDK_ROOT)/sky130A/libs.tech/openlane
if {$::env(SAR_CORNER) eq "slow"} {
  set liberty sky130_fd_sc_hd__ss_100C_1v60.lib
  set rc max
  set side max
} else {
  set liberty sky130_fd_sc_hd__ff_n40C_1v95.lib
  set rc min
  set side min
}

# DESIGN
read_liberty $liberty_dir/$liberty
read_db $::env(SAR_ODB)
read_sdc $::env(SAR_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
# The SPEF is read after the SDC, because a load set later is timed wrongly until the SPEF is read again.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rules_dir/rules.openrcx.sky130A.$rc.calibre
write_spef $::env(SAR_SPEF)
read_spef $::env(SAR_SPEF)

# CHECKS
check_setup -verbose
report_checks -path_delay $side -group_path_count 5 -format full_clock_expanded -fields {slew cap input_pins}
report_check_types -violators
puts "worst_slack_$side = [sta::worst_slack_cmd $side]"
if {$side eq "min"} {
  puts "antenna_nets = [check_antennas]"
}
