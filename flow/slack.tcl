# Routed trim logic at one corner

# Environment: LASRC_RESULTS, the flow's results; LASRC_LIB, one corner's Liberty;
# LASRC_SDC, the constraints; LASRC_REPORT, the check report written here
set results $::env(LASRC_RESULTS)
set report $::env(LASRC_REPORT)

# Load the routed block, its parasitics and one corner alone
read_liberty $::env(LASRC_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
set_cmd_units -time ns
read_sdc $::env(LASRC_SDC)
set_propagated_clock [all_clocks]

# Fail on unclocked or unconstrained logic
if {![check_setup -verbose]} {
  error "check_setup: unclocked or unconstrained logic"
}

# Derate 5% early and late
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# Worst path of each group, setup then hold
report_checks -path_delay max -format end -group_path_count 1 -digits 4 > $report
report_checks -path_delay min -format end -group_path_count 1 -digits 4 >> $report

# Worst setup and hold paths in full, for the log
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
