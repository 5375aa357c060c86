# one corner a session, as sign-off loads it
read_liberty $::env(STA_LIBERTY)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
if {[file exists $::env(STA_RESULTS)/6_final.spef]} {
  read_spef $::env(STA_RESULTS)/6_final.spef
}
set_cmd_units -time ns
set_propagated_clock [all_clocks]

# 5 % derate
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

if {[info exists ::env(STA_ROUTE_CHECKS)]} {
  check_antennas

  # signal nets with two or more pins and no wire
  set unrouted 0
  foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} {
      continue
    }
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
      continue
    }
    if {[$net getWire] eq "NULL"} {
      puts "unrouted net [$net getName]"
      incr unrouted
    }
  }
  puts "unrouted nets = $unrouted"
}
