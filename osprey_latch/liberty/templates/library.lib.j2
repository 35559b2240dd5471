{#- One Liberty library: the header of one corner and its cells.
    Every name below is Liberty's own; numbers come from the context. -#}
/*
{%- for line in lib.comment_lines %}
 * {{ line }}
{%- endfor %}
 */
library ({{ lib.name }}) {
  comment : "{{ lib.comment }}";
  delay_model : table_lookup;
  technology (cmos);
  time_unit : "{{ h.unit_text.time_unit }}";
  voltage_unit : "{{ h.unit_text.voltage_unit }}";
  current_unit : "{{ h.unit_text.current_unit }}";
  leakage_power_unit : "{{ h.unit_text.leakage_power_unit }}";
  pulling_resistance_unit : "{{ h.unit_text.pulling_resistance_unit }}";
  capacitive_load_unit ({{ h.unit_text.capacitive_load_unit[0] | n }}, {{ h.unit_text.capacitive_load_unit[1] }});
  input_threshold_pct_rise : {{ h.input_threshold_pct_rise | n }};
  input_threshold_pct_fall : {{ h.input_threshold_pct_fall | n }};
  output_threshold_pct_rise : {{ h.output_threshold_pct_rise | n }};
  output_threshold_pct_fall : {{ h.output_threshold_pct_fall | n }};
  slew_lower_threshold_pct_rise : {{ h.slew_lower_threshold_pct_rise | n }};
  slew_upper_threshold_pct_rise : {{ h.slew_upper_threshold_pct_rise | n }};
  slew_lower_threshold_pct_fall : {{ h.slew_lower_threshold_pct_fall | n }};
  slew_upper_threshold_pct_fall : {{ h.slew_upper_threshold_pct_fall | n }};
  slew_derate_from_library : {{ h.slew_derate_from_library | n }};
  nom_process : {{ lib.process | n }};
  nom_voltage : {{ corner.vdd | n }};
  nom_temperature : {{ corner.temperature | n }};
  default_operating_conditions : {{ corner.name }};
  default_max_transition : {{ h.max_transition | n }};
  default_max_capacitance : {{ h.max_capacitance | n }};
  voltage_map ({{ lib.power }}, {{ corner.vdd | n }});
  voltage_map ({{ lib.ground }}, 0);
  operating_conditions ({{ corner.name }}) {
    process : {{ lib.process | n }};
    voltage : {{ corner.vdd | n }};
    temperature : {{ corner.temperature | n }};
  }
{%- for t in templates %}
  lu_table_template ({{ t.name }}) {
{%- for v in t.variables %}
    variable_{{ loop.index }} : {{ v }};
{%- endfor %}
{%- for ix in t.index %}
    index_{{ loop.index }} ("{{ ix | nlist }}");
{%- endfor %}
  }
{%- endfor %}
{%- for cell in cells %}
{% include "cell.lib.j2" %}
{%- endfor %}
}
