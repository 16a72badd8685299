* guardsig arc {{ cell }} {{ related_pin }} to {{ output }} at {{ corner.name }}
{{ mode }}
* ---------------------------------------------------------------------------
* arc.sp   delay and transition of one arc over a list of points
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* side inputs
{% for pin, level in sides %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

{% if sequenced %}
* inputs set per window
{% for pin in sequenced %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0)
{% endfor %}

{% endif %}
* switching input and load
vin {{ related_pin|lower }} 0 pwl(0 0 1n 0 2n {{ corner.vdd }})
xdut {{ ports }} {{ cell }}
cload {{ output|lower }} 0 1f

.control
set num_threads=1
{% from "window.sp" import window_run %}
{% for point in points %}
{% for window in point.windows %}
{{ window_run(window, point.label, "cload", point.load_f, "vin", related_pin|lower, output|lower) -}}
{% endfor %}
{% endfor %}
.endc
.end
