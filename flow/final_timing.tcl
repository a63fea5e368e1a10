source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK BY ENDPOINT
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -corner $corner -path_delay $delay -group_path_count 100000 \
      -endpoint_path_count 1 -format end -digits 4 \
      > $::env(REPORTS_DIR)/final_${check}_${corner}.rpt
  }
}

# OUTPUT PORTS
set channel [open $::env(REPORTS_DIR)/final_outputs.txt w]
foreach port [all_outputs] {
  puts $channel [get_full_name $port]
}
close $channel
