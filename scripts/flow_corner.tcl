# Decoder slack and routing checks at one corner

set results $::env(FLOW_RESULTS)

# read one corner's Liberty and the routed design with its parasitics
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# 5% derates on cells and nets, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# check the constraints
# check_setup returns 1 when it finds nothing.
if {![check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks]} {
  puts "error: the constraints leave paths untimed"
  exit 1
}

# worst slacks
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

# count antenna violations and routed nets
set antenna [check_antennas]
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

# write the figures
set out [open $::env(FLOW_REPORT) w]
puts $out "setup_slack_ns $setup"
puts $out "hold_slack_ns $hold"
puts $out "antenna_nets $antenna"
puts $out "unrouted_nets $unrouted"
close $out
