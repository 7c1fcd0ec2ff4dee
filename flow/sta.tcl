# sign-off timing of the routed byte at one corner alone: heath.flow runs it once a corner
foreach name {HEATH_ODB HEATH_SPEF HEATH_SDC HEATH_LIBS} {
  if {![info exists ::env($name)]} {
    error "heath sta: $name is not set"
  }
}

read_db $::env(HEATH_ODB)
foreach lib $::env(HEATH_LIBS) {
  read_liberty $lib
}
read_sdc $::env(HEATH_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(HEATH_SPEF)

# unrouted signal nets: two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins >= 2 && [$net getWire] eq "NULL"} {
    incr unrouted
  }
}

report_checks -path_delay max -group_path_count 1 -format full_clock_expanded
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded

puts "heath endpoints = [sta::endpoint_count]"
puts "heath setup_slack_ps = [sta::worst_slack -max]"
puts "heath hold_slack_ps = [sta::worst_slack -min]"
puts "heath unrouted = $unrouted"
