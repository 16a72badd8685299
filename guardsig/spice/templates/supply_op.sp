* guardsig supply op {{ cell }} {{ when }} at {{ corner.name }}
{{ mode }}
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
{% if nodesets %}

* A closed latch can settle at its metastable point in a plain op (Q near
* 0.75 V at cold_fast with D high), so its storage nodes start at the state.
{% for node, level in nodesets %}
.nodeset v(xdut.{{ node }})={{ level }}
{% endfor %}
{% endif %}

.control
set num_threads=1
{% for gmin in gmins %}

* gmin {{ gmin }}
option gmin={{ gmin }}
op
let op{{ loop.index0 }}_w = 0{% for pin, level in supplies %} - i(v{{ pin|lower }})*{{ level }}{% endfor %}

{% if output %}
let op{{ loop.index0 }}_q = v({{ output|lower }})
print op{{ loop.index0 }}_w op{{ loop.index0 }}_q
{% else %}
print op{{ loop.index0 }}_w
{% endif %}
{% endfor %}
.endc
.end
