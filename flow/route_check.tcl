# ------------------------------------------------------------------------------
# route_check.tcl  DRC, antennas and open nets of the final database
# ------------------------------------------------------------------------------

read_db $::env(ODB_FILE)
set_thread_count $::env(NUM_CORES)

# ------------------------------------------------------------------------------
# Router rules and antennas
# ------------------------------------------------------------------------------

drt::check_drc -output_file $::env(DRC_FILE)
set antenna_nets [check_antennas]

# ------------------------------------------------------------------------------
# Unrouted nets
# ------------------------------------------------------------------------------

# A net with a single pin (the open outputs of the clock tree's dummy loads)
# needs no wire
set signal_nets 0
set unrouted    0
foreach net [[ord::get_db_block] getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr signal_nets
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}

puts "signal nets $signal_nets"
puts "unrouted nets $unrouted"
puts "antenna nets $antenna_nets"
