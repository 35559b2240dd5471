# OpenSTA: read every Liberty library named in $env(OSPREY_LIBS) (space separated).
# If $env(OSPREY_NETLIST) and $env(OSPREY_TOP) are set, also link that mapped
# netlist against them and time it (clock port $env(OSPREY_CLOCK), default clk).
#   OSPREY_LIBS=build/lib/osprey_latch_tt_0p90V_25C.lib sta -no_init -exit tcl/read_liberty.tcl
# Any line starting with "Warning" or "Error" is a failure (osprey-latch liberty check).

# Without this OpenSTA disables the clear/preset arcs of the flops and latches.
set sta_preset_clear_arcs_enabled 1

foreach lib $::env(OSPREY_LIBS) {
  read_liberty $lib
  puts "osprey: read $lib"
}

if {[info exists ::env(OSPREY_NETLIST)] && $::env(OSPREY_NETLIST) ne ""} {
  read_verilog $::env(OSPREY_NETLIST)
  link_design $::env(OSPREY_TOP)
  set clk "clk"
  if {[info exists ::env(OSPREY_CLOCK)]} { set clk $::env(OSPREY_CLOCK) }
  create_clock -name clk -period 10 [get_ports $clk]
  set_input_delay 1 -clock clk [delete_from_list [all_inputs] [get_ports $clk]]
  set_output_delay 1 -clock clk [all_outputs]
  report_checks -path_delay min_max -format end
  puts "osprey: linked $::env(OSPREY_TOP)"
}
