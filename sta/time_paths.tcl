# ----------------------------------------------------------------------------
# time_paths.tcl : OpenSTA arrivals of a chain, or latch setup and hold
# ----------------------------------------------------------------------------

proc need {names} {
  foreach name $names {
    if {![info exists ::env($name)]} {
      puts "Error: $name is not set"
      exit 1
    }
  }
}

# inputs
need {ARC_LEDGER_MODE ARC_LEDGER_LIBERTY ARC_LEDGER_NETLIST ARC_LEDGER_TOP ARC_LEDGER_CAPTURE ARC_LEDGER_LOAD_PF}
set mode $::env(ARC_LEDGER_MODE)
if {$mode eq "chain"} {
  need {ARC_LEDGER_LAUNCH ARC_LEDGER_SLEW_NS ARC_LEDGER_HELD ARC_LEDGER_ENABLE ARC_LEDGER_FIRST_OUTPUT}
} elseif {$mode eq "constraint"} {
  need {ARC_LEDGER_DATA ARC_LEDGER_CLOCK ARC_LEDGER_PIN ARC_LEDGER_PERIOD_NS ARC_LEDGER_CASES}
} else {
  puts "Error: ARC_LEDGER_MODE $mode is neither chain nor constraint"
  exit 1
}

read_liberty $::env(ARC_LEDGER_LIBERTY)
read_verilog $::env(ARC_LEDGER_NETLIST)
link_design  $::env(ARC_LEDGER_TOP)

# The report is read back in these units whatever the library's own.
set_cmd_units -time ns -capacitance pF

set capture [get_ports $::env(ARC_LEDGER_CAPTURE)]
set_load $::env(ARC_LEDGER_LOAD_PF) $capture

# ----------------------------------------------------------------------------
# Chain
# ----------------------------------------------------------------------------

if {$mode eq "chain"} {
  # held ports
  foreach {port level} $::env(ARC_LEDGER_HELD) {
    set_case_analysis $level [get_ports $port]
  }

  set launch [get_ports $::env(ARC_LEDGER_LAUNCH)]
  set enable $::env(ARC_LEDGER_ENABLE)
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
  exit 0
}

# ----------------------------------------------------------------------------
# Latch setup and hold
# ----------------------------------------------------------------------------

# The enable rises at 0 and falls, closing the latch, at half the period. It is
# propagated so that its input transition reaches the pin as the related slew.
set data   [get_ports $::env(ARC_LEDGER_DATA)]
set clock  [get_ports $::env(ARC_LEDGER_CLOCK)]
set pin    [get_pins $::env(ARC_LEDGER_PIN)]
set period $::env(ARC_LEDGER_PERIOD_NS)
create_clock -name enable -period $period -waveform [list 0 [expr {$period / 2.0}]] $clock
set_propagated_clock [get_clocks enable]

# one report a case: setup from the opening edge, so the data arrives while the
# latch is open, and hold from the closing edge
set count 0
foreach {label check edge enable_slew data_slew delay} $::env(ARC_LEDGER_CASES) {
  set_input_transition $enable_slew $clock
  set_input_transition $data_slew $data
  unset_input_delay -clock enable $data
  if {$check eq "setup"} {
    set_input_delay $delay -clock enable -max $data
    set kind max
  } else {
    set_input_delay $delay -clock enable -clock_fall -min $data
    set kind min
  }
  puts "case $label"
  report_checks -path_delay $kind -${edge}_to $pin -format full_clock_expanded -fields {slew} -digits 6
  incr count
}
puts "end $count"
