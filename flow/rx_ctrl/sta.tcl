# Routed rx_ctrl at one corner, with the flow's own extraction
set corner $::env(CTRL_STA_CORNER)
set report $::env(CTRL_STA_REPORT)

# One corner is loaded at a time, so no slew or latency of the other mixes in.
foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef

set handle [open $report w]
puts $handle "corner $corner"
puts $handle "outputs [llength [all_outputs]]"
close $handle

check_setup -verbose >> $report
report_checks -path_delay min_max -format end -group_path_count 1000 -endpoint_path_count 1 \
  -digits 4 >> $report
report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
