# ------------------------------------------------------------------------------
# sta.tcl  routed nanta_ctrl timed at one corner
# ------------------------------------------------------------------------------

foreach liberty $::env(LIBERTY_FILES) {
  read_liberty $liberty
}

read_verilog $::env(NETLIST_FILE)
link_design  nanta_ctrl

# The SPEF is read after the SDC, because loads set later are timed without it
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF_FILE)

# ------------------------------------------------------------------------------
# Constraint coverage
# ------------------------------------------------------------------------------

if {![check_setup -verbose]} {
  puts "Error: constraints leave ports or registers untimed"
  exit 1
}

# ------------------------------------------------------------------------------
# Paths and slack
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
