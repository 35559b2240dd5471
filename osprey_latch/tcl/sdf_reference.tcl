# OpenSTA: the delays and checks it reports (report_dcalc) for chosen instance
# pin pairs at every corner of one multi-corner session, to compare with an
# SDF written from three single-corner sessions.
#
# Sourced after a prelude that sets:
#   lib_fast lib_typ lib_slow netlist top sdc spef_fast spef_typ spef_slow
#   driver_cell driver_pin load_cell load_pin queries
# `queries`: a file of lines "<from pin> <to pin> <role> <analysis>" (full
# pin names; role fast / typ / slow; analysis min / max).  For each line the
# graph edges between the pins (full names, with the Liberty `when`) and
# report_dcalc's report of them at that corner and analysis, each between
# markers.

set sta_preset_clear_arcs_enabled 1
define_corners fast typ slow
foreach r {fast typ slow} {
  read_liberty -corner $r [set lib_$r]
}
read_verilog $netlist
link_design $top
if {$sdc ne ""} {
  read_sdc $sdc
} else {
  set_driving_cell -lib_cell $driver_cell -pin $driver_pin [all_inputs]
  set lib_name [get_name [lindex [get_libs *] 0]]
  set load_pin_obj [lindex [get_lib_pins $lib_name/$load_cell/$load_pin] 0]
  if {$load_pin_obj eq ""} {
    error "load pin $load_cell/$load_pin is not in $lib_typ"
  }
}
foreach r {fast typ slow} {
  if {[set spef_$r] ne ""} {
    read_spef -corner $r [set spef_$r]
  }
}
if {$sdc eq ""} {
  # the default load: the load pin's capacitance in each corner's own library
  foreach r {fast typ slow} {
    set lib [get_name [lindex [get_libs *] [lsearch -exact {fast typ slow} $r]]]
    set cap [get_property [lindex [get_lib_pins $lib/$load_cell/$load_pin] 0] capacitance]
    set_load -corner $r $cap [all_outputs]
  }
}

set f [open $queries r]
while {[gets $f line] >= 0} {
  if {[string trim $line] eq ""} { continue }
  lassign $line from to role analysis
  puts "@@@ query $from $to $role $analysis"
  foreach e [join [get_timing_edges -from [get_pins $from] -to [get_pins $to]]] {
    puts "@@@ edge [get_property $e full_name]"
  }
  puts "@@@ report"
  report_dcalc -from [get_pins $from] -to [get_pins $to] -corner $role -$analysis -digits 6
}
close $f
puts "@@@ end"
