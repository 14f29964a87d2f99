# Antenna and open-net count of the routed layout

read_db $::env(FLOW_RESULTS)/6_final.odb

set antennas [check_antennas]

# Count signal nets with two or more pins and no wire
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial]} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

puts "route antenna_nets $antennas unrouted_nets $unrouted"
