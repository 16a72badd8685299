* guardsig sample {{ cell }} at {{ corner.name }} seed {{ seed }}
{{ mode }}
* ---------------------------------------------------------------------------
* sample.sp   every arc of one cell for one Monte Carlo sample
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}
.option seed={{ seed }}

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

* ngspice skips a seed it cannot convert with a warning only and then draws
* unseeded, so a run whose seed differs is made to fail here.
if $rndseed <> {{ seed }}
echo error: ngspice drew with seed $rndseed and not {{ seed }}
end
{% from "window.sp" import window_run %}
{% for arc in arcs %}

* arc {{ arc.name }} {{ arc.related_pin }} to {{ arc.output }}
{% for output in outputs if output != arc.output|lower %}
alter cload_{{ output|lower }} 1f
{% endfor %}
{% for pin, level in arc.sides %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level }} ]
{% endfor %}
{% for point in arc.points %}
{% for window in point.windows %}
{{ window_run(window, arc.name ~ " " ~ point.label, "cload_" ~ arc.output|lower, point.load_f, "v" ~ arc.related_pin|lower, arc.related_pin|lower, arc.output|lower) -}}
{% endfor %}
{% endfor %}
{% endfor %}
.endc
.end
