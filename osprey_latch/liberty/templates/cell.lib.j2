{#- One Liberty cell group (indented for a library body). -#}
{%- macro table(t) %}
        {{ t.name }} ({{ t.template }}) {
{%- for ix in t.index %}
          index_{{ loop.index }} ("{{ ix | nlist }}");
{%- endfor %}
{%- if t.values | length == 1 %}
          values ("{{ t.values[0] | nlist }}");
{%- else %}
          values ( \
{%- for row in t.values %}
            "{{ row | nlist }}"{{ ", \\" if not loop.last else " \\" }}
{%- endfor %}
          );
{%- endif %}
        }
{%- endmacro %}
{%- macro timing(t) %}
      timing () {
        related_pin : "{{ t.related_pin }}";
        timing_type : {{ t.timing_type }};
{%- if t.timing_sense %}
        timing_sense : {{ t.timing_sense }};
{%- endif %}
{%- if t.when %}
        when : "{{ t.when }}";
        sdf_cond : "{{ t.sdf_cond }}";
{%- endif %}
{%- for tab in t.tables %}{{ table(tab) }}{% endfor %}
      }
{%- endmacro %}
{%- macro state_group(s, ind) %}
{{ ind }}{{ s.kind }} (IQ, IQN) {
{%- for k, v in s.attrs %}
{%- if k.startswith("clear_preset_var") %}
{{ ind }}  {{ k }} : {{ v }};
{%- else %}
{{ ind }}  {{ k }} : "{{ v }}";
{%- endif %}
{%- endfor %}
{{ ind }}}
{%- endmacro %}
  cell ({{ cell.name }}) {
    area : {{ cell.area | n }};
    cell_footprint : "{{ cell.footprint }}";
{%- if cell.clock_gating_integrated_cell %}
    clock_gating_integrated_cell : "{{ cell.clock_gating_integrated_cell }}";
{%- endif %}
    pg_pin ({{ lib.power }}) {
      pg_type : primary_power;
      voltage_name : {{ lib.power }};
    }
    pg_pin ({{ lib.ground }}) {
      pg_type : primary_ground;
      voltage_name : {{ lib.ground }};
    }
{%- if cell.state %}{{ state_group(cell.state, "    ") }}{% endif %}
{%- if cell.statetable %}
    statetable ("{{ cell.statetable.inputs | join(' ') }}", "{{ cell.statetable.internal }}") {
      table : "{{ cell.statetable.rows | join(', ') }}";
    }
{%- endif %}
{%- for p in cell.internal_pins %}
    pin ({{ p }}) {
      direction : internal;
      internal_node : "{{ p }}";
    }
{%- endfor %}
{%- for p in cell.pins %}
    pin ({{ p.name }}) {
      direction : {{ p.direction }};
      related_power_pin : "{{ lib.power }}";
      related_ground_pin : "{{ lib.ground }}";
{%- if p.clock %}
      clock : true;
{%- endif %}
{%- if p.clock_gate %}
      {{ p.clock_gate }} : true;
{%- endif %}
{%- if p.function %}
      function : "{{ p.function }}";
{%- endif %}
{%- if p.state_function %}
      state_function : "{{ p.state_function }}";
{%- endif %}
{%- if p.nextstate_type %}
      nextstate_type : {{ p.nextstate_type }};
{%- endif %}
{%- if p.capacitance %}
      capacitance : {{ p.capacitance.capacitance | n }};
      rise_capacitance : {{ p.capacitance.rise_capacitance | n }};
      fall_capacitance : {{ p.capacitance.fall_capacitance | n }};
{%- if p.capacitance.get('rise_capacitance_range') %}
      rise_capacitance_range ({{ p.capacitance.rise_capacitance_range | nlist }});
{%- endif %}
{%- if p.capacitance.get('fall_capacitance_range') %}
      fall_capacitance_range ({{ p.capacitance.fall_capacitance_range | nlist }});
{%- endif %}
{%- endif %}
{%- if p.max_transition is not none %}
      max_transition : {{ p.max_transition | n }};
{%- endif %}
{%- if p.max_capacitance is not none %}
      max_capacitance : {{ p.max_capacitance | n }};
{%- endif %}
{%- for t in p.timings %}{{ timing(t) }}{% endfor %}
    }
{%- endfor %}
{%- if cell.test_cell %}
    test_cell () {
{%- for p in cell.test_cell.pins %}
      pin ({{ p.name }}) {
        direction : {{ p.direction }};
{%- if p.function %}
        function : "{{ p.function }}";
{%- endif %}
{%- if p.signal_type %}
        signal_type : {{ p.signal_type }};
{%- endif %}
      }
{%- endfor %}
{{- state_group(cell.test_cell.state, "      ") }}
    }
{%- endif %}
  }
