* guardsig latch leakage {{ cell }} at {{ corner.name }}
{{ mode }}
* ---------------------------------------------------------------------------
* latch_leakage.sp   static supply power per latch state after a sequence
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
v{{ data|lower }} {{ data|lower }} 0 pwl(0 0 1 0)
v{{ enable|lower }} {{ enable|lower }} 0 pwl(0 0 1 0)
xdut {{ ports }} {{ cell }}

* The power is taken at the end of a flat tail of {{ tail }} s and compared
* with its value half way. A stack node between two off devices drifts for
* milliseconds while the power barely moves, so every internal node must
* also hold within {{ node_move }} V over the second half of the tail.
* Each state is run again at gmin {{ check_gmin }}, and a state that moves by
* more than {{ settle_pct }} % prints an error.
.control
set num_threads=1
{% for state in states %}

* ---------------------------------------------------------------------------
* state {{ state.when }}
* ---------------------------------------------------------------------------
alter @v{{ enable|lower }}[pwl] = [ {{ state.enable_pwl }} ]
alter @v{{ data|lower }}[pwl] = [ {{ state.data_pwl }} ]

* gmin {{ gmin }}
option gmin={{ gmin }}
delete all
stop after {{ count }}
tran {{ step }} {{ tstop }} 0 {{ largest_step }}
let {{ state.name }}_w = {{ power }}
let {{ state.name }}_end = time[length(time)-1]
let {{ state.name }}_points = length(time)
let {{ state.name }}_p = {{ state.name }}_w[length(time)-1]
let {{ state.name }}_q = v({{ output|lower }})[length(time)-1]
print {{ state.name }}_end {{ state.name }}_points {{ state.name }}_p {{ state.name }}_q
meas tran {{ state.name }}_h find {{ state.name }}_w at={{ half }}
if abs({{ state.name }}_p - {{ state.name }}_h) gt {{ settle }}*abs({{ state.name }}_p)
  echo "error: leakage state {{ state.when }} moves by more than {{ settle_pct }} % over the second half of the tail"
end

* internal nodes over the second half
let {{ state.name }}_v = 0
{% for node in nodes %}
meas tran {{ state.name }}_n{{ loop.index0 }} find v(xdut.{{ node }}) at={{ half }}
let {{ state.name }}_dv = abs(v(xdut.{{ node }})[length(time)-1] - {{ state.name }}_n{{ loop.index0 }})
if {{ state.name }}_dv gt {{ state.name }}_v
  let {{ state.name }}_v = {{ state.name }}_dv
end
{% endfor %}
print {{ state.name }}_v
if {{ state.name }}_v gt {{ node_move }}
  echo "error: leakage state {{ state.when }} has an internal node that moves by more than {{ node_move }} V over the second half of the tail"
end
set {{ state.name }}_held = "$&{{ state.name }}_p"

* gmin {{ check_gmin }}
option gmin={{ check_gmin }}
delete all
stop after {{ count }}
tran {{ step }} {{ tstop }} 0 {{ largest_step }}
let {{ state.name }}c_w = {{ power }}
let {{ state.name }}c_end = time[length(time)-1]
let {{ state.name }}c_points = length(time)
let {{ state.name }}_c = {{ state.name }}c_w[length(time)-1]
let {{ state.name }}_cq = v({{ output|lower }})[length(time)-1]
let {{ state.name }}_m = abs(${{ state.name }}_held - {{ state.name }}_c)
print {{ state.name }}c_end {{ state.name }}c_points {{ state.name }}_c {{ state.name }}_cq {{ state.name }}_m
if {{ state.name }}_m gt {{ settle }}*abs({{ state.name }}_c)
  echo "error: leakage state {{ state.when }} moves by more than {{ settle_pct }} % from gmin {{ gmin }} to {{ check_gmin }}"
end
{% endfor %}
.endc
.end
