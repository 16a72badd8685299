* guardsig leakage {{ cell }} at {{ corner.name }}
* ---------------------------------------------------------------------------
* leakage.sp   static supply power per when state
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* inputs
{% for pin in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 pwl(0 0 1 0)
{% endfor %}
xdut {{ ports }} {{ cell }}

.control
set num_threads=1
{% for state in states %}

* state {{ state.when }}
{% for pin, level in state.levels %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level }} 1 {{ level }} ]
{% endfor %}
op
let {{ state.name }}_p = {{ state.power }}
print {{ state.name }}_p
{% endfor %}
.endc
.end
