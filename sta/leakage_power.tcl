# ----------------------------------------------------------------------------
# leakage_power.tcl : OpenSTA leakage of each instance per state
# ----------------------------------------------------------------------------

# inputs
foreach name {ARC_LEDGER_LIBERTY ARC_LEDGER_NETLIST ARC_LEDGER_STATES} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

read_liberty $::env(ARC_LEDGER_LIBERTY)
read_verilog $::env(ARC_LEDGER_NETLIST)
link_design  top

# states
set handle [open $::env(ARC_LEDGER_STATES)]
set rounds [split [read -nonewline $handle] "\n"]
close $handle

# One round holds one state of every instance that still has one. The
# instances share no port, which keeps their case values apart. A latch's
# stored value comes as a case on the instance's own pin (cellN/Q).
set count 0
foreach line $rounds {
  lassign $line round instances cases
  foreach {port value} $cases {
    set_case_analysis $value $port
  }

  puts "round $round"
  report_power -instances [get_cells $instances] -format json -digits 15

  foreach {port value} $cases {
    unset_case_analysis $port
  }
  incr count
}

puts "end $count"
