{#- A merged library: the structure liberty-parser read from the fragments,
    written back group by group (attributes first, then sub-groups). -#}
{%- macro group(g, ind) %}
{{ ind }}{{ g.group_name }} ({{ g.args | map('lv') | join(', ') }}) {
{%- for d in g.defines %}
{{ ind }}  define ({{ d.attribute_name }}, {{ d.group_name }}, {{ d.attribute_type }});
{%- endfor %}
{%- for a in g.attributes %}
{%- if is_multiline(a.value) %}
{{ ind }}  {{ a.name }} ( \
{%- for v in a.value %}
{{ ind }}    {{ v | lv }}{{ ", \\" if not loop.last else " \\" }}
{%- endfor %}
{{ ind }}  );
{%- elif is_list(a.value) %}
{{ ind }}  {{ a.name }} ({{ a.value | map('lv') | join(', ') }});
{%- else %}
{{ ind }}  {{ a.name }} : {{ a.value | lv }};
{%- endif %}
{%- endfor %}
{%- for sub in g.groups %}{{ group(sub, ind ~ "  ") }}{% endfor %}
{{ ind }}}
{%- endmacro -%}
/*
 * {{ comment }}
 * Merged by `osprey-latch liberty merge` from {{ sources | length }} fragment(s):
{%- for s in sources %}
 *   {{ s }}
{%- endfor %}
 */
{{- group(lib, "") }}
