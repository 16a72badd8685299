* guardsig arc {{ cell }} {{ related_pin }} to {{ output }} at {{ corner.name }}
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

* switching input and load
vin {{ related_pin|lower }} 0 pwl(0 0 1n 0 2n {{ corner.vdd }})
xdut {{ ports }} {{ cell }}
cload {{ output|lower }} 0 1f

.control
set num_threads=1
{% for point in points %}
{% for window in point.windows %}

* point {{ point.label }} {{ window.edge }}
alter cload {{ point.load_f }}
alter @vin[pwl] = [ {{ window.pwl }} ]
delete all
stop after {{ window.count }}
tran {{ window.step }} {{ window.tstop }} 0 {{ window.step }}
meas tran {{ window.name }}_d trig v({{ related_pin|lower }}) val={{ window.input_level }} {{ window.input_edge }}=1 targ v({{ output|lower }}) val={{ window.output_level }} {{ window.output_edge }}=1
meas tran {{ window.name }}_t trig v({{ output|lower }}) val={{ window.slew_from }} {{ window.output_edge }}=1 targ v({{ output|lower }}) val={{ window.slew_to }} {{ window.output_edge }}=1
let {{ window.name }}_end = time[length(time)-1]
let {{ window.name }}_points = length(time)
print {{ window.name }}_end {{ window.name }}_points
{% endfor %}
{% endfor %}
.endc
.end
