{# ------------------------------------------------------------------------- #}
{# window.sp   one transient window and its two measures                      #}
{# ------------------------------------------------------------------------- #}
{% macro window_run(window, label, load, load_f, source, input, output) %}

* point {{ label }} {{ window.edge }}
alter {{ load }} {{ load_f }}
alter @{{ source }}[pwl] = [ {{ window.pwl }} ]
{% for other, pwl in window.sequence %}
alter @{{ other }}[pwl] = [ {{ pwl }} ]
{% endfor %}
delete all
stop after {{ window.count }}
tran {{ window.step }} {{ window.tstop }} 0 {{ window.step }}
meas tran {{ window.name }}_d trig v({{ input }}) val={{ window.input_level }} {{ window.input_edge }}=1 targ v({{ output }}) val={{ window.output_level }} {{ window.output_edge }}=1
meas tran {{ window.name }}_t trig v({{ output }}) val={{ window.slew_from }} {{ window.output_edge }}=1 targ v({{ output }}) val={{ window.slew_to }} {{ window.output_edge }}=1
let {{ window.name }}_end = time[length(time)-1]
let {{ window.name }}_points = length(time)
print {{ window.name }}_end {{ window.name }}_points
{% endmacro %}
