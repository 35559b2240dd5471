# OpenSTA: arrival time at the end of a small path, rising and falling.
#
# Sourced after a prelude that sets:
#   lib_file netlist top clock_port clock_period clock_slew endpoint port_loads tie_ports
# The clock is propagated, so a clock gate's delay counts, and its port has
# the given input transition (library time unit).

set sta_preset_clear_arcs_enabled 1
read_liberty $lib_file
read_verilog $netlist
link_design $top
create_clock -name clk -period $clock_period [get_ports $clock_port]
set_propagated_clock [all_clocks]
set_input_transition $clock_slew [get_ports $clock_port]
# tie-high / tie-low input ports are constants (as in the SPICE netlist).
# Every cell input on a tie net is also disabled for timing: OpenSTA 3.1's
# delay calculator still merges the slew of an arc whose input pin is a
# constant into the output's slew (fixed upstream after 3.1: OpenSTA pull
# request 401, "dcalc: no slew merge for constant disabled arcs").  Measured
# on the long chains at ss_0p81V_m40C: an o21ai_1 timed from B1 (A1 = 1,
# A2 = 0) took the 0.342 ns rise slew of its dead A1 arc instead of the
# 0.153 ns of B1, and the next gate's delay with it.
foreach tp $tie_ports {
  set_case_analysis [lindex $tp 1] [get_ports [lindex $tp 0]]
  foreach pin [get_pins -quiet -of_objects [get_nets [lindex $tp 0]]] {
    set_disable_timing $pin
  }
}
foreach pl $port_loads {
  set_load [lindex $pl 1] [get_ports [lindex $pl 0]]
}
if {[llength [get_ports -quiet $endpoint]] > 0} {
  set to [get_ports $endpoint]
} else {
  set to [get_pins $endpoint]
}
puts "@@ rise"
report_checks -unconstrained -path_delay max -rise_to $to -format full -digits 6
puts "@@ endrise"
puts "@@ fall"
report_checks -unconstrained -path_delay max -fall_to $to -format full -digits 6
puts "@@ endfall"
