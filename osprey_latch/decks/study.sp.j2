* osprey-latch study: {{ title }}
* (study.sp.j2: tran.sp.j2 with ideal unity-gain sensors; the product's decks never use it)
* corner {{ corner.name }}: {{ corner.process }}, VDD {{ corner.vdd|v }}, {{ corner.temperature|g }} C{% if corner.extrapolated %} (extrapolated: outside -40..125 C){% endif %}

.lib {{ kit.corner_lib }} {{ corner.process }}
.include {{ netlist }}
.temp {{ corner.temperature|g }}
.option reltol={{ reltol|g }} trtol={{ trtol|g }}

VVDD vdd 0 {{ corner.vdd|v }}
VVSS vss 0 0

{% for s in sources -%}
{% if s.pwl -%}
V{{ s.name }} {{ s.node }} 0 PWL({% for t, v in s.pwl %}{{ t|t }} {{ v|v }}{% if not loop.last %} {% endif %}{% endfor %})
{% else -%}
V{{ s.name }} {{ s.node }} 0 {{ s.dc|v }}
{% endif -%}
{% endfor %}
{% for x in instances -%}
X{{ x.name }} {{ x.nodes|join(' ') }} vdd vss {{ x.subckt }}
{% endfor %}
{% for e in sensors -%}
E{{ e[0] }} {{ e[1] }} 0 {{ e[2] }} 0 1
{% endfor %}
{% for c in caps -%}
C{{ c.name }} {{ c.node }} 0 {{ c.farad|c }}
{% endfor %}
{% if nodesets -%}
* state at t = 0: every node as a state deck left it (osprey_latch.measure.delay)
{% for n, v in nodesets -%}
.ic v({{ n }})={{ '%.6f'|format(v) }}
{% endfor %}
{% endif -%}
.tran {{ tran.step|t }} {{ tran.stop|t }} 0 {{ tran.max|t }}

{% for m in measures -%}
{% if m.kind == 'delay' -%}
.meas tran {{ m.name }} TRIG v({{ m.trig }}) VAL={{ m.trig_val|v }} TD={{ m.td|t }} {{ m.trig_dir }}=1 TARG v({{ m.targ }}) VAL={{ m.targ_val|v }} TD={{ m.td|t }} {{ m.targ_dir }}=1
{% elif m.kind == 'find' -%}
.meas tran {{ m.name }} FIND v({{ m.node }}) AT={{ m.at|t }}
{% elif m.kind == 'when' -%}
.meas tran {{ m.name }} WHEN v({{ m.node }})={{ m.val|v }} TD={{ m.td|t }} {{ m.dir }}=1
{% elif m.kind == 'integ' -%}
.meas tran {{ m.name }} INTEG i({{ m.source }}) FROM={{ m.start|t }} TO={{ m.stop|t }}
{% endif -%}
{% endfor %}
.end
