# SLACK AT ONE CORNER
# One corner a session, so that no clock latency mixes the two. The 5 % derate is
# part of the SDC. Recovery and removal count with setup and hold.
foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC} {
  if {![info exists ::env($name)]} {
    puts stderr "report: $name is not set"
    exit 1
  }
}
set results $::env(FLOW_RESULTS)
foreach file [list $::env(FLOW_LIBERTY) $results/6_final.odb $::env(FLOW_SDC) $results/6_final.spef] {
  if {![file readable $file]} {
    puts stderr "report: cannot read $file"
    exit 1
  }
}

set sta_recovery_removal_checks_enabled 1
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
read_spef $results/6_final.spef
set_propagated_clock [get_clocks cmp]

# CONSTRAINTS
# A port without a delay or an endpoint that no constraint reaches would hide a
# path from the slack. check_setup returns 0 when it finds one.
foreach check {-unconstrained_endpoints -no_clock -no_input_delay -no_output_delay -loops -generated_clocks} {
  if {![check_setup -verbose $check]} {
    puts stderr "report: check_setup $check failed"
    exit 1
  }
}

report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

# OpenSTA gives a huge number when nothing is timed, which is no figure.
foreach {kind min_max} {setup max hold min} {
  set slack [sta::worst_slack -$min_max]
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts stderr "report: no $kind slack ($slack)"
    exit 1
  }
  puts [format "%s_slack_ns = %.3f" $kind $slack]
}
