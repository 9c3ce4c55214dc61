# ----------------------------------------------------------------------------
# time_paths.tcl : OpenSTA arrival of one path for both cases
# ----------------------------------------------------------------------------

# inputs
foreach name {ARC_LEDGER_LIBERTY ARC_LEDGER_NETLIST ARC_LEDGER_TOP ARC_LEDGER_LAUNCH ARC_LEDGER_CAPTURE
              ARC_LEDGER_SLEW_NS ARC_LEDGER_LOAD_PF ARC_LEDGER_HELD ARC_LEDGER_ENABLE ARC_LEDGER_FIRST_OUTPUT} {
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

# held ports
foreach {port level} $::env(ARC_LEDGER_HELD) {
  set_case_analysis $level [get_ports $port]
}

# launch and end
set launch  [get_ports $::env(ARC_LEDGER_LAUNCH)]
set capture [get_ports $::env(ARC_LEDGER_CAPTURE)]
set enable  $::env(ARC_LEDGER_ENABLE)
if {$enable eq ""} {
  # A latch passes data to its output only when the data arrival is clocked,
  # so the launch is clocked by a virtual clock that no check uses.
  create_clock -name virtual -period 1000
  set_input_delay 0 -clock virtual $launch
} else {
  # An enable edge launches only from a clock. The clock is propagated so that
  # it carries the input transition to the enable pin, where an ideal clock
  # would arrive with no slew.
  create_clock -name launch -period 1000 $launch
  set_propagated_clock [get_clocks launch]
}
set_input_transition $::env(ARC_LEDGER_SLEW_NS) $launch
set_load $::env(ARC_LEDGER_LOAD_PF) $capture

# both launch edges, or both output edges of the enable's stage
set count 0
foreach edge {rise fall} {
  if {$enable eq ""} {
    puts "launch $edge"
    report_checks -unconstrained -${edge}_from $launch -to $capture \
      -fields {slew cap input_pins} -digits 6 -format full
  } else {
    puts "output $edge"
    report_checks -unconstrained -from [get_pins $enable] \
      -${edge}_through [get_pins $::env(ARC_LEDGER_FIRST_OUTPUT)] -to $capture \
      -fields {slew cap input_pins} -digits 6 -format full_clock
  }
  incr count
}

puts "end $count"
