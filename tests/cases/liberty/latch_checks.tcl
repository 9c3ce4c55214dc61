# ----------------------------------------------------------------------------
# latch_checks.tcl : setup, hold and pulse width of one latch
# ----------------------------------------------------------------------------

foreach name {ARC_LEDGER_LIBERTY ARC_LEDGER_NETLIST ARC_LEDGER_PAIRS} {
  if {![info exists ::env($name)]} {
    puts "Error: $name is not set"
    exit 1
  }
}

read_liberty $::env(ARC_LEDGER_LIBERTY)
read_verilog $::env(ARC_LEDGER_NETLIST)
link_design  one_latch
set_cmd_units -time ns -capacitance pF

# The enable is a propagated clock so that its input transition reaches the
# latch; an ideal clock would arrive with no slew. D arrives 1 ns into the
# transparent phase, so the setup path borrows and prints the library setup time.
create_clock -name enable -period 10 -waveform {0 5} [get_ports SLEEP_B]
set_propagated_clock [get_clocks enable]
set_input_delay 1 -clock enable [get_ports D]

# each pair of enable and data slews (ns)
set count 0
foreach {enable_slew data_slew} $::env(ARC_LEDGER_PAIRS) {
  set_input_transition $enable_slew [get_ports SLEEP_B]
  set_input_transition $data_slew   [get_ports D]
  foreach edge {rise fall} {
    puts "check $enable_slew $data_slew $edge setup"
    report_checks -path_delay max -${edge}_to [get_pins latch/D] -format full_clock_expanded -digits 6
    puts "check $enable_slew $data_slew $edge hold"
    report_checks -path_delay min -${edge}_to [get_pins latch/D] -format full_clock_expanded -digits 6
    incr count 2
  }
  puts "check $enable_slew $data_slew rise pulse"
  report_check_types -min_pulse_width -verbose -digits 6
  incr count
}

puts "end $count"
