# cfgreg8 timing at one corner

# read the routed block and the corner's Liberty
foreach lib [glob $::env(LIBERTY_DIR)/hv*.lib] {
  read_liberty $lib
}
read_verilog $::env(RESULTS)/6_final.v
link_design cfgreg8
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

# report the worst paths and limits
puts "corner $::env(CORNER)"
report_checks -path_delay max -format end -group_path_count 3
report_checks -path_delay min -format end -group_path_count 3
report_worst_slack -max
report_worst_slack -min
report_check_types -max_capacitance -max_slew
