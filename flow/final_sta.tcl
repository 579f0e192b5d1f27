source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl

# ROUTED DESIGN
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# SLACK
# Setup takes the recovery group too, since PD's release is timed against SCLK.
foreach corner $::env(CORNERS) {
  report_checks -path_delay max -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/7_setup_$corner.rpt
  report_checks -path_delay min -scenes $corner -format slack_only -digits 3 \
    > $::env(REPORTS_DIR)/7_hold_$corner.rpt
}
check_setup -verbose > $::env(REPORTS_DIR)/7_check_setup.rpt

# ANTENNA
set report [open $::env(REPORTS_DIR)/7_antenna.rpt w]
puts $report "antenna net violations: [check_antennas]"
close $report
