# ----------------------------------------------------------------------------
# time_paths.tcl : OpenSTA arrival of one path for both launch edges
# ----------------------------------------------------------------------------

# inputs
foreach name {ARC_LEDGER_LIBERTY ARC_LEDGER_NETLIST ARC_LEDGER_TOP ARC_LEDGER_LAUNCH ARC_LEDGER_CAPTURE
              ARC_LEDGER_SLEW_NS ARC_LEDGER_LOAD_PF} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

read_liberty $::env(ARC_LEDGER_LIBERTY)
read_verilog $::env(ARC_LEDGER_NETLIST)
link_design  $::env(ARC_LEDGER_TOP)

# The report is read back in these units whatever the library's own.
set_cmd_units -time ns -capacitance pF

# launch and end
set launch  [get_ports $::env(ARC_LEDGER_LAUNCH)]
set capture [get_ports $::env(ARC_LEDGER_CAPTURE)]
set_input_transition $::env(ARC_LEDGER_SLEW_NS) $launch
set_load $::env(ARC_LEDGER_LOAD_PF) $capture

# both launch edges
set count 0
foreach edge {rise fall} {
  puts "launch $edge"
  report_checks -unconstrained -${edge}_from $launch -to $capture \
    -fields {slew cap input_pins} -digits 6 -format full
  incr count
}

puts "end $count"
