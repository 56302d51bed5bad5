read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SDC)

set corner $::env(CORNER)
set reports $::env(REPORTS)

check_setup -verbose > $reports/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded \
  > $reports/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -format full_clock_expanded \
  > $reports/hold_$corner.rpt
report_check_types -violators > $reports/violators_$corner.rpt

# setup with recovery, hold with removal
puts [format "setup_slack_%s_ns = %.3f" $corner [worst_slack -max]]
puts [format "hold_slack_%s_ns = %.3f" $corner [worst_slack -min]]
