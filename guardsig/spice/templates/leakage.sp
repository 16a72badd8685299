* guardsig leakage {{ cell }} at {{ corner.name }}
{{ mode }}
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

* Each state is solved at gmin {{ gmin }} and again a decade lower, and a
* state that moves by more than {{ settle_pct }} % prints an error. At the default
* gmin of 1e-12 S the junction shunts carry more current than the cell leaks.
.control
set num_threads=1
{% for state in states %}

* state {{ state.when }}
{% for pin, level in state.levels %}
alter @v{{ pin|lower }}[pwl] = [ 0 {{ level }} 1 {{ level }} ]
{% endfor %}
option gmin={{ gmin }}
op
let {{ state.name }}_p = {{ state.power }}
print {{ state.name }}_p
set {{ state.name }}_held = "$&{{ state.name }}_p"
option gmin={{ check_gmin }}
op
let {{ state.name }}_c = {{ state.power }}
let {{ state.name }}_m = abs(${{ state.name }}_held - {{ state.name }}_c)
print {{ state.name }}_c {{ state.name }}_m
if {{ state.name }}_m gt {{ settle }}*abs({{ state.name }}_c)
  echo "error: leakage state {{ state.when }} moves by more than {{ settle_pct }} % from gmin {{ gmin }} to {{ check_gmin }}"
end
{% endfor %}
.endc
.end
