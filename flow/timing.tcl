# Routed sinc3 timing at the slow and fast corners

# Load both corners' views and the routed block
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Apply the project's constraints with the built clock tree
# The SDC carries the 5 % derate, so the repair in the flow and this check see the same one.
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report each corner's endpoints, worst first
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    report_checks -scenes $corner -path_delay $delay -format end -group_path_count 20 \
      -digits 3 -no_line_splits > $::env(REPORTS_DIR)/flow_${corner}_${check}.rpt
  }
}
