* guardsig capacitance {{ cell }} at {{ corner.name }}
{{ mode }}
* ---------------------------------------------------------------------------
* capacitance.sp   input pin charge over one swing
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* inputs, each switched in turn
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports }} {{ cell }}
{% for pin in outputs %}
c{{ pin|lower }} {{ pin|lower }} 0 {{ load_f }}
{% endfor %}

.control
set num_threads=1
{% for window in windows %}

* {{ window.pin }} {{ window.edge }}
{% for pin, level in window.levels %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level }} 1 {{ level }} ]
{% endfor %}
alter @v{{ window.pin|lower }}[pwl] = [ {{ window.pwl }} ]
delete all
stop after {{ window.count }}
tran {{ window.step }} {{ window.tstop }} 0 {{ window.step }}
meas tran {{ window.name }}_q integ i(v{{ window.pin|lower }}) from={{ window.start }} to={{ window.tstop }}
{% if window.held is defined %}
meas tran {{ window.name }}_held find v({{ window.held.output|lower }}) at={{ window.held.at }}
{% endif %}
let {{ window.name }}_end = time[length(time)-1]
let {{ window.name }}_points = length(time)
print {{ window.name }}_end {{ window.name }}_points
{% endfor %}
.endc
.end
