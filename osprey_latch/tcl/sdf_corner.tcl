# OpenSTA: delays and checks of every instance of a netlist at one corner.
#
# Sourced after a prelude that sets:
#   lib_file netlist top out_sdf out_slews digits divider
#   driver_cell driver_pin load_cell load_pin spef
# Primary inputs are driven by `driver_cell`/`driver_pin` and primary outputs
# loaded with the input capacitance of `load_cell`/`load_pin`, both from the
# same Liberty, so every slew and load comes from this corner's library.

set sta_preset_clear_arcs_enabled 1
read_liberty $lib_file
read_verilog $netlist
link_design $top
if {$spef ne ""} {
  read_spef $spef
}
set lib_name [get_name [lindex [get_libs *] 0]]
if {[llength [get_lib_cells $lib_name/$driver_cell]] == 0} {
  error "driver cell $driver_cell is not in $lib_file"
}
set_driving_cell -lib_cell $driver_cell -pin $driver_pin [all_inputs]
set load_pins [get_lib_pins $lib_name/$load_cell/$load_pin]
if {[llength $load_pins] == 0} {
  error "load pin $load_cell/$load_pin is not in $lib_file"
}
set load_cap [get_property [lindex $load_pins 0] capacitance]
set_load $load_cap [all_outputs]
write_sdf -digits $digits -no_timestamp -no_version -divider $divider $out_sdf

# Slews (library time unit) at every instance input pin, both analyses.
set f [open $out_slews w]
puts $f "# pin slew_min_rise slew_min_fall slew_max_rise slew_max_fall"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "input"} { continue }
  set row [get_full_name $pin]
  foreach p {slew_min_rise slew_min_fall slew_max_rise slew_max_fall} {
    lappend row [get_property $pin $p]
  }
  puts $f $row
}
close $f
puts "load_cap $load_cap"
