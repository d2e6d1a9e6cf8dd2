# ----------------------------------------------------------------------------
# slack.tcl    Worst slack of the routed search logic at one corner
# ----------------------------------------------------------------------------

# Only this corner's Liberty is loaded, so the worst slack is that corner's.
read_db      $::env(FINAL_ODB)
read_liberty $::env(CORNER_LIB)
read_sdc     $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef    $::env(FINAL_SPEF)

# worst_slack_cmd returns seconds
puts "setup_slack_ns = [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns = [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
