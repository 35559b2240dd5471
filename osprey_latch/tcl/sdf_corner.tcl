# OpenSTA: delays and checks of every instance of a netlist at one corner.
#
# Sourced after a prelude that sets:
#   lib_file netlist top out_sdf out_slews out_consts out_edges digits divider
#   sdc driver_cell driver_pin load_cell load_pin spef
# With an SDC (sdc not empty) the design's own constraints set every slew and
# load: clocks, input transitions or driving cells, loads, case analysis.
# Without one, primary inputs are driven by `driver_cell`/`driver_pin` and
# primary outputs loaded with the input capacitance of `load_cell`/`load_pin`,
# both from the same Liberty, so every slew and load comes from this corner's
# library; no clock is defined.

set sta_preset_clear_arcs_enabled 1
read_liberty $lib_file
read_verilog $netlist
link_design $top
if {$spef ne ""} {
  read_spef $spef
}
set lib_name [get_name [lindex [get_libs *] 0]]
if {$sdc ne ""} {
  read_sdc $sdc
  puts "constraints $sdc"
} else {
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
  puts "load_cap $load_cap"
}
write_sdf -digits $digits -no_timestamp -no_version -divider $divider $out_sdf

# Slews (library time unit) at every instance input pin, both analyses: first
# the slew OpenSTA times the pin's arcs and check references with, then the
# pin's own propagated slew.  On a pin of an ideal clock network the two
# differ: arcs from the pin (clock to output) and the clock side of setup,
# hold, recovery and removal take the clock's own transition
# (set_clock_transition; the extreme over the clocks reaching the pin), while
# a min_pulse_width check on the pin takes the propagated slew.
set f [open $out_slews w]
puts $f "# pin slew_min_rise slew_min_fall slew_max_rise slew_max_fall pin_min_rise pin_min_fall pin_max_rise pin_max_fall"
foreach pin [get_pins -hierarchical *] {
  if {[get_property $pin direction] ne "input"} { continue }
  set row [get_full_name $pin]
  set own {}
  set clocks {}
  if {[sta::is_ideal_clock $pin]} { set clocks [get_property $pin clocks] }
  foreach mm {min max} {
    foreach rf {rise fall} {
      set p [get_property $pin slew_${mm}_${rf}]
      lappend own $p
      if {[llength $clocks] > 0} {
        set v ""
        foreach clk $clocks {
          set s [sta::time_sta_ui [sta::Clock_slew $clk $rf $mm]]
          if {$v eq "" || ($mm eq "max" && $s > $v) || ($mm eq "min" && $s < $v)} { set v $s }
        }
        lappend row $v
      } else {
        lappend row $p
      }
    }
  }
  puts $f [concat $row $own]
}
close $f

# Instance pins held at a constant logic value (netlist ties, case analysis
# and what logic propagates from them).
set f [open $out_consts w]
puts $f "# pin value"
foreach pin [get_pins -hierarchical *] {
  set v [sta::pin_sim_logic_value $pin]
  if {$v eq "0" || $v eq "1"} {
    puts $f "[get_full_name $pin] $v"
  }
}
close $f

# Every non-unate delay arc set (graph edge) of every instance: its name (with
# the Liberty `when`) and its extreme delays per output transition in each
# analysis -- OpenSTA's edge properties, the min over the set's arcs in min
# analysis and the max in max analysis.  write_sdf writes, for such a set,
# the delay of the last arc per output transition (one input transition
# only); the SDF writer takes these instead.
set f [open $out_edges w]
puts $f "# from to | full name | sense | min_rise min_fall max_rise max_fall"
foreach inst [get_cells -hierarchical *] {
  foreach e [join [get_timing_edges -of_objects $inst]] {
    if {[get_property $e sense] ne "non_unate"} { continue }
    set from [get_full_name [get_property $e from_pin]]
    set to [get_full_name [get_property $e to_pin]]
    set row "$from $to | [get_property $e full_name] | non_unate |"
    foreach p {delay_min_rise delay_min_fall delay_max_rise delay_max_fall} {
      append row " [get_property $e $p]"
    }
    puts $f $row
  }
}
close $f
