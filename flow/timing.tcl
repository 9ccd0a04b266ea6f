# Routed pll_ctrl at one corner with a 5% derate, from flow/flow.sh through ORFS's run target

# The libraries come from the platform, not from the flow's CORNERS, so that what the repair saw
# cannot change what is timed.
set corner $::env(TIMING_CORNER)
set libraries $::env([dict get {slow WC_NLDM_LIB_FILES fast BC_NLDM_LIB_FILES} $corner])

source $::env(PLATFORM_TCL)
foreach library $libraries {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# the SDC's derate, set again so that the figures never go without it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths for the reader
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

# figures
set report $::env(REPORTS_DIR)/7_timing_$corner.rpt
tee -file $report {report_units}
tee -append -file $report {report_worst_slack -max -digits 2}
tee -append -file $report {report_worst_slack -min -digits 2}
