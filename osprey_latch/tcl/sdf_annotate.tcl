# OpenSTA: read an SDF back onto the netlist and report what was annotated.
#
# Sourced after a prelude that sets: lib_file netlist top sdf_file delay_scope
# (delay_scope: "-cell" when the SDF has no INTERCONNECT, "" for cell and net
# arcs).
set sta_preset_clear_arcs_enabled 1
read_liberty $lib_file
read_verilog $netlist
link_design $top
read_sdf $sdf_file
puts "@@@ report_annotated_delay"
report_annotated_delay {*}$delay_scope -report_annotated -report_unannotated
puts "@@@ report_annotated_check"
report_annotated_check -setup -hold -recovery -removal -nochange -width -period -max_skew \
  -report_annotated -report_unannotated
puts "@@@ end"
