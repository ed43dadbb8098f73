set corner  $::env(MISCA_CORNER)
set results $::env(FLOW_RESULTS)
set report  $::env(FLOW_REPORTS)/7_corner_$corner.rpt

# DESIGN
read_liberty $::env(MISCA_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# CONSTRAINTS
# The committed SDC is read again, as sign-off does, so its port delays count from the built tree.
set ::clock_tree_built 1
read_sdc $::env(MISCA_SEQ_SDC)
set_propagated_clock [all_clocks]

# TIMING
puts "Corner: $corner"
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
report_tns -digits 4 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -recovery -removal -violators >> $report
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} >> $report
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} >> $report

# POWER
if {[info exists ::env(MISCA_VCD)]} {
  read_vcd -scope misca_seq_activity/routed $::env(MISCA_VCD)
  report_activity_annotation >> $report
  report_power -digits 6 >> $report
}
