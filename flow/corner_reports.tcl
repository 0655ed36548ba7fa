# Worst setup and hold paths at each corner on the final extraction
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set report $::env(REPORTS_DIR)/6_corner_${corner}_${check}.rpt
    report_checks -path_delay $check -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -fields {slew cap} -digits 4 > $report
  }
}

