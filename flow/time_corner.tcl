# Final timing at one corner

# Stop on the first failed command, so that no slack is printed from half a setup
proc fail_on_error {script} {
  if {[catch {uplevel 1 $script} message]} {
    puts stderr "error: $message"
    exit 1
  }
}

fail_on_error {
  # Load one corner's Liberty with the routed database and its parasitics
  foreach liberty $::env(NUKLO_LIBERTY) {
    read_liberty $liberty
  }
  read_db $::env(NUKLO_RESULTS)/6_final.odb
  read_sdc $::env(NUKLO_SDC)
  read_spef $::env(NUKLO_RESULTS)/6_final.spef
  set_propagated_clock [all_clocks]

  # Derate by 5% against each check
  set_timing_derate -late 1.05
  set_timing_derate -early 0.95

  puts "corner $::env(NUKLO_CORNER)"
  report_parasitic_annotation
  report_checks -path_delay max -digits 3
  report_checks -path_delay min -digits 3
  report_worst_slack -max -digits 4
  report_worst_slack -min -digits 4
}
