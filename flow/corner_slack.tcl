foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

set_cmd_units -time ns
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
