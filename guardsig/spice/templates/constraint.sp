{# ------------------------------------------------------------------------- #}
{# constraint.sp   latch setup, hold and pulse width probes                   #}
{# ------------------------------------------------------------------------- #}
{#
  Comparisons are written gt, lt, ge and le, because > and < redirect output
  in control code. Loop state is kept in the const plot, because each tran
  opens a plot of its own. A probe hands its results back as strings and
  its plot is then destroyed. Every measure in a probe is one that cannot
  fail, because a failed meas prints an error line and fails the deck.
#}
{% macro delay_criterion(c) %}
* Q past its threshold by the degraded delay, and settled at the window end
let limit = t_edge + {{ c.factor }} * reference
meas tran q_limit find v({{ c.output }}) at=$&limit
let q_last = v({{ c.output }})[length(v({{ c.output }}))-1]
let verdict = (q_limit {{ c.beyond }} {{ c.threshold }}) and (q_last {{ c.beyond }} {{ c.settled }})
{% endmacro %}
{% macro disturbance_criterion(c) %}
* Q kept at its old level over the whole window
let verdict = {{ c.extreme }}(v({{ c.output }})) {{ c.within }} {{ c.bound }}
{% endmacro %}
{% macro criterion_lines(c) %}
{% if c.kind == "delay" %}
{{ delay_criterion(c) }}
{%- else %}
{{ disturbance_criterion(c) }}
{%- endif %}
{% endmacro %}
{% macro reference_delay(c) %}
* delay with ample separation, measured only once Q has crossed
let q_first = v({{ c.output }})[0]
let q_last = v({{ c.output }})[length(v({{ c.output }}))-1]
let reference = 0
if (q_first {{ c.short }} {{ c.threshold }}) and (q_last {{ c.beyond }} {{ c.threshold }})
  meas tran t_cross when v({{ c.output }})={{ c.threshold }} {{ c.edge }}=1
  let reference = t_cross - t_edge
end
{% endmacro %}
{% macro offset_edges(e) %}
* D 50 % point at 0, SLEEP_B 50 % point trial {{ e.order }} it
let close_start = {{ e.sign }}trial - {{ e.close_fraction }} * {{ e.close_swing }}
let data_start = -{{ e.data_fraction }} * {{ e.data_swing }}
let shift = {{ e.start }} - data_start
if close_start lt data_start
  let shift = {{ e.start }} - close_start
end
let close_start = close_start + shift
let close_end = close_start + {{ e.close_swing }}
let data_start = data_start + shift
let data_end = data_start + {{ e.data_swing }}
let t_edge = shift
let tend = data_end
if close_end gt tend
  let tend = close_end
end
{% if e.delay %}
if t_edge + {{ e.factor }} * reference gt tend
  let tend = t_edge + {{ e.factor }} * reference
end
{% endif %}
let tend = tend + {{ e.settle }}
alter @v{{ e.data }}[pwl] = [ 0 {{ e.old }} $&data_start {{ e.old }} $&data_end {{ e.new }} ]
alter @v{{ e.enable }}[pwl] = [ 0 {{ e.vdd }} $&close_start {{ e.vdd }} $&close_end 0 ]
{% endmacro %}
{% macro pulse_edges(e) %}
* latch closed, D moved, then a high pulse trial wide at its 50 % points
let close_start = {{ e.start }}
let close_end = close_start + {{ e.fast }}
let data_start = close_end + {{ e.sequence }}
let data_end = data_start + {{ e.fast }}
let pulse_start = data_end + {{ e.sequence }}
let t_edge = pulse_start + {{ e.rise_fraction }} * {{ e.pulse_swing }}
let fall_start = pulse_start + trial + {{ e.width_shift }}
let pulse_end = fall_start + {{ e.pulse_swing }}
let tend = pulse_end
if t_edge + {{ e.factor }} * reference gt tend
  let tend = t_edge + {{ e.factor }} * reference
end
let tend = tend + {{ e.settle }}
alter @v{{ e.data }}[pwl] = [ 0 {{ e.old }} $&data_start {{ e.old }} $&data_end {{ e.new }} ]

* A pulse narrower than its ramps is a clipped triangle that never reaches the rail.
if fall_start le pulse_start + {{ e.pulse_swing }}
  let apex = (pulse_start + fall_start + {{ e.pulse_swing }}) / 2
  let peak = {{ e.vdd }} * (apex - pulse_start) / {{ e.pulse_swing }}
  alter @v{{ e.enable }}[pwl] = [ 0 {{ e.vdd }} $&close_start {{ e.vdd }} $&close_end 0 $&pulse_start 0 $&apex $&peak $&pulse_end 0 ]
else
  let top = pulse_start + {{ e.pulse_swing }}
  alter @v{{ e.enable }}[pwl] = [ 0 {{ e.vdd }} $&close_start {{ e.vdd }} $&close_end 0 $&pulse_start 0 $&top {{ e.vdd }} $&fall_start {{ e.vdd }} $&pulse_end 0 ]
end
{% endmacro %}
{% macro probe(e, c, prefix="") %}
{% if e.kind == "pulse" %}
{{ pulse_edges(e) }}
{%- else %}
{{ offset_edges(e) }}
{%- endif %}

* $& gives six digits, so the window end is rounded before it is run and checked
set window_end = "$&tend"
let tend = $window_end
delete all
stop after {{ e.count }}
tran {{ e.step }} $window_end 0 {{ e.step }}

* window end and step count
let t_last = time[length(time)-1]
if (t_last lt tend * {{ e.end_fraction }}) or (length(time) ge {{ e.count }})
  echo "error: {{ e.label }}: probe at $&trial s stopped at $&t_last s before the window end $&tend s"
end
{% if e.delay %}
if measuring
{{ reference_delay(c) | indent(2, first=true) }}
{%- if e.kind == "pulse" %}
  meas tran {{ prefix }}q_before find v({{ e.output }}) at=$&pulse_start
  meas tran {{ prefix }}d_before find v({{ e.data }}) at=$&pulse_start
{% endif %}
end
{% endif %}

{{ criterion_lines(c) }}
set verdict_text = "$&verdict"
{% if e.delay %}
set reference_text = "$&reference"
{% endif %}
set last = $curplot
setplot const
destroy $last
{% endmacro %}
{% if part == "criterion" %}
{{ criterion_lines(criterion) -}}
{% else %}
* guardsig constraint {{ cell }} {{ entry.title }} at {{ corner.name }}
{{ mode }}

.include "{{ models }}"
.include "{{ netlist }}"
.temp {{ corner.temp }}
.options {{ options }}

* supplies
{% for pin, level in supplies %}
v{{ pin|lower }} {{ pin|lower }} 0 {{ level }}
{% endfor %}

* data and enable, set per probe
v{{ entry.data }} {{ entry.data }} 0 pwl(0 {{ entry.old }})
v{{ entry.enable }} {{ entry.enable }} 0 pwl(0 {{ entry.vdd }})
xdut {{ ports }} {{ cell }}
cload {{ entry.output }} 0 {{ load_f }}

.control
set num_threads=1

* print gives a negative value one digit less than a positive one by default
set numdgt=12
save v({{ entry.output }}) v({{ entry.data }}) v({{ entry.enable }})
{% if part == "batch" %}
{% if entry.delay %}
let measuring = 0
let reference = 0
{% endif %}
{% for item in items %}

* {{ item.prefix }} {{ item.entry.title }}
{% if item.measure %}
let measuring = 1
{% endif %}
{% for probe_point in item.probes %}
let trial = {{ probe_point.value }}
{{ probe(item.entry, item.criterion, item.prefix) }}
let {{ item.prefix }}{{ probe_point.name }} = $verdict_text
{% if loop.first and item.measure %}
let reference = $reference_text
let measuring = 0
{% endif %}
{% endfor %}
{% if item.entry.delay %}
let {{ item.prefix }}reference = reference
{% endif %}
print {{ item.names | join(" ") }}
{% endfor %}
{% else %}
{% if entry.delay %}
let measuring = 1
let reference = 0
{% endif %}
{% if probes is none %}

* bisection, both ends of the bracket first
let low = {{ low }}
let high = {{ high }}
let n = 0
while n lt {{ halvings + 2 }}
  if n = 0
    let trial = high
  else
    if n = 1
      let trial = low
    else
      let trial = (low + high) / 2
    end
  end

{{ probe(entry, criterion) | indent(2, first=true) }}
  if n = 0
    let pass_high = $verdict_text
{% if entry.delay %}
    let reference = $reference_text
    let measuring = 0
{% endif %}
  else
    if n = 1
      let pass_low = $verdict_text
      if (pass_high ne 1) or (pass_low ne 0)
        break
      end
    else
      if $verdict_text
        let high = trial
      else
        let low = trial
      end
    end
  end
  let n = n + 1
end
print {{ "reference " if entry.delay }}pass_high pass_low low high
{% else %}
{% for probe_point in probes %}

* probe {{ probe_point.name }}
let trial = {{ probe_point.value }}
{{ probe(entry, criterion) }}
let {{ probe_point.name }} = $verdict_text
{% if loop.first and entry.delay %}
let reference = $reference_text
let measuring = 0
{% endif %}
{% endfor %}
print {{ "reference " if entry.delay }}{{ probes | map(attribute="name") | join(" ") }}
{% endif %}
{% endif %}
.endc
.end
{% endif %}
