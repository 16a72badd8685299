* guardsig pin rc {{ cell }} {{ pin }} {{ edge }} at {{ corner.name }}
{{ mode }}
* ---------------------------------------------------------------------------
* pin_rc.sp   input pin charged through a series resistor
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

* step through the series resistor
vstep step 0 pwl(0 {{ lead }} {{ hold }} {{ start }} {{ edge_end }} {{ final }})
rseries step {{ pin|lower }} {{ ohms }}
xdut {{ ports }} {{ cell }}

* output loads
{% for pin in outputs %}
c{{ pin|lower }} {{ pin|lower }} 0 {{ load }}
{% endfor %}

* The area above the response, over the swing, is the first-moment time
* constant. It equals RC for a linear capacitor and charge over swing times R
* for a nonlinear one, whereas a threshold crossing weights part of the swing.
.control
set num_threads=1
stop after {{ count }}
tran {{ step }} {{ tstop }} 0 {{ step }}
let rc_gap = ({{ final }} - v({{ pin|lower }})) / ({{ final }} - {{ start }})
meas tran rc_area integ rc_gap from={{ hold }} to={{ tstop }}
meas tran rc_residual find rc_gap at={{ tstop }}
{% if held %}
meas tran rc_held find v({{ held.output|lower }}) at={{ hold }}
{% endif %}
let rc_end = time[length(time)-1]
let rc_points = length(time)
print rc_end rc_points
.endc
.end
