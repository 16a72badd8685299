* guardsig sensitivity {{ cell }} at {{ corner.name }}
{{ mode }}
* ---------------------------------------------------------------------------
* sensitivity.sp   every arc of one cell with its mismatch variables set
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ copies }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* mismatch variables, one per device and term, in units of the term's sigma
{% for parameter in parameters %}
.param {{ parameter }}=0
{% endfor %}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* inputs, each set per arc
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0)
{% endfor %}

* device and loads
xdut {{ ports }} {{ cell }}
{% for output in outputs %}
cload_{{ output|lower }} {{ output|lower }} 0 1f
{% endfor %}

.control
set num_threads=1
{% from "window.sp" import window_run %}
{% for run in runs %}

* run {{ run.name }}
{% for variable, value in run.settings %}
alterparam {{ variable }}={{ value }}
{% endfor %}
{% if run.settings %}
reset
{% endif %}
{% for arc in run.arcs %}

* arc {{ arc.name }} {{ arc.related_pin }} to {{ arc.output }}
{% for output in outputs if output != arc.output|lower %}
alter cload_{{ output|lower }} 1f
{% endfor %}
{% for pin, level in arc.sides %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level }} ]
{% endfor %}
{% for point in arc.points %}
{% for window in point.windows %}
{{ window_run(window, run.name ~ " " ~ arc.name ~ " " ~ point.label, "cload_" ~ arc.output|lower, point.load_f, "v" ~ arc.related_pin|lower, arc.related_pin|lower, arc.output|lower) -}}
{% endfor %}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
