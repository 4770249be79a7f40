# Sequencer sign-off timing

read_db $::env(RESULTS_DIR)/6_final.odb

# Load both corners
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  set key [string toupper $corner]
  foreach lib $::env(${key}_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

# Extract each corner with its own wire rules
define_process_corner -ext_model_index 0 X
foreach corner $::env(CORNERS) {
  set key [string toupper $corner]
  set spef $::env(TIMING_DIR)/$corner.spef
  extract_parasitics -ext_model_file $::env(${key}_RCX_RULES)
  write_spef $spef
  read_spef -corner $corner $spef
}

read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
report_parasitic_annotation

# Write the worst slack of each path group
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 \
    > $::env(TIMING_DIR)/${corner}_setup.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 \
    > $::env(TIMING_DIR)/${corner}_hold.rpt
  report_checks -path_delay max -scenes $corner -group_path_count 3 \
    > $::env(TIMING_DIR)/${corner}_setup_paths.rpt
  report_checks -path_delay min -scenes $corner -group_path_count 3 \
    > $::env(TIMING_DIR)/${corner}_hold_paths.rpt
}
