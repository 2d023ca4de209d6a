# one corner per session, on the routed block with its extracted parasitics
read_db $::env(REPORT_ODB)
read_liberty $::env(REPORT_LIBERTY)
read_sdc $::env(REPORT_SDC)
read_spef $::env(REPORT_SPEF)

sta::with_output_to_variable unconstrained { check_setup -unconstrained_endpoints }
puts "unconstrained_warnings = [regexp -all -line {^\s*\S} $unconstrained]"
puts "endpoints = [llength [sta::endpoints]]"
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

foreach instance [[ord::get_db_block] getInsts] {
  puts "cell [[$instance getMaster] getName]"
}
