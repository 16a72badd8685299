* guardsig supply op {{ cell }} {{ when }} at {{ corner.name }}
* ---------------------------------------------------------------------------
* supply_op.sp   static supply power of one state over a gmin sweep
* ---------------------------------------------------------------------------

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* inputs held at the state
{% for pin, level in inputs %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}
xdut {{ ports }} {{ cell }}

.control
set num_threads=1
{% for gmin in gmins %}

* gmin {{ gmin }}
option gmin={{ gmin }}
op
let op{{ loop.index0 }}_w = 0{% for pin, level in supplies %} - i(v{{ pin|lower }})*{{ level }}{% endfor %}

print op{{ loop.index0 }}_w
{% endfor %}
.endc
.end
