foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_SPEF} {
  if {![info exists ::env($name)] || ![file readable $::env($name)]} {
    puts stderr "slack: no readable file in $name"
    exit 1
  }
}

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# an unconstrained design reports an infinite slack, which must not pass
foreach {figure check} {setup_slack_ns max hold_slack_ns min} {
  set slack [sta::worst_slack -$check]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "slack: no $check path is timed (worst slack $slack)"
    exit 1
  }
  puts [format "%s = %.4f" $figure $slack]
}
