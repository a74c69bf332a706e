* {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} against the closing {{ related_pin }} edge, {{ conditions.name }}, {{ purpose }} runs, init {{ init }}
* One transient per point: the latch is open from the start and {{ related_pin }} {{ "falls" if closing_edge == "fall" else "rises" }} once to close it.
{% if lead %}
* {{ pin }} moves to the value to be stored at the lead time, long before closing, and back at its offset.
{% else %}
* {{ pin }} moves to the value to be stored at its offset from the closing edge.
{% endif %}
* {{ output }} must be within 10 % of vdd of its new rail at the sample time and beyond 50 % on that
* side from then to the hold-until time, both after the closing edge's 50 % crossing.

.param vdd={{ conditions.vdd }}
.param load={{ load_ff }}f
.temp {{ conditions.temp_c }}
.option klu
{% if spice_options %}
.option {{ spice_options|join(' ') }}
{% endif %}

.include "{{ models }}"
.include "{{ netlist }}"

vvdd VDD 0 {vdd}
vvss VSS 0 0
v{{ related_pin|lower }} {{ related_pin }} 0 pwl(0 {{ conditions.vdd if clock_open else 0 }} 1p {{ conditions.vdd if clock_open else 0 }})
v{{ pin|lower }} {{ pin }} 0 pwl(0 0 1p 0)
{% for name, value in ties.items() -%}
v{{ name|lower }} {{ name }} 0 {{ value }}
{% endfor -%}
xdut {{ ports|join(' ') }} {{ cell }}
cload {{ output }} 0 {load}

.control
save v({{ related_pin|lower }}) v({{ pin|lower }}) v({{ output|lower }})
let vdd = {{ conditions.vdd }}
let vmid = vdd/2
let c_open = {{ clock_open }}*vdd
let c_closed = {{ 1 - clock_open }}*vdd
let d_start = {{ data_start }}*vdd
let d_first = {{ data_first }}*vdd
let d_second = {{ data_second }}*vdd
* output level 10 % of vdd short of its new rail
let v_near_new = {{ near_new_fraction }}*vdd
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
compose clock_slew_ps values {% for p in points %}{{ p.clock_slew_ps }} {% endfor %}0
compose data_slew_ps values {% for p in points %}{{ p.data_slew_ps }} {% endfor %}0
* closing edge and data 50 % times, sample and hold-until times after closing, end of run; compose
* takes "a -b" for a difference, so every entry is a positive time
compose clock_at_ps values {% for p in points %}{{ p.clock_at_ps }} {% endfor %}0
compose lead_at_ps values {% for p in points %}{{ p.lead_at_ps }} {% endfor %}0
compose data_at_ps values {% for p in points %}{{ p.data_at_ps }} {% endfor %}0
compose sample_ps values {% for p in points %}{{ p.sample_ps }} {% endfor %}0
compose hold_until_ps values {% for p in points %}{{ p.hold_until_ps }} {% endfor %}0
compose stop_ps values {% for p in points %}{{ p.stop_ps }} {% endfor %}0
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
{% if init == "ic" %}
  * from the operating point with the latch open
  let t0 = 0
  let stop_later = 0
{% else %}
  * write cycle from power-up: the latch closes and opens again once with {{ pin }} at its first
  * level, so the keeper's stack nodes start where a clock pulse leaves them and not at the
  * leakage level of the operating point; a run can stop short with "timestep too small" near its
  * stop time, so this one ends 3 ps later
  let t0 = 400e-12
  let stop_later = 3e-12
{% endif %}
  let max_step = {{ "1e-12" if init == "write_fine" else "2e-12" }}
  let clock_ramp = clock_slew_ps[k]*1e-12/0.8
  let data_ramp = data_slew_ps[k]*1e-12/0.8
  let tc = t0 + clock_at_ps[k]*1e-12
  let tc_start = tc - clock_ramp/2
  let tc_end = tc + clock_ramp/2
  let tl = t0 + lead_at_ps[k]*1e-12
  let tl_start = tl - data_ramp/2
  let tl_end = tl + data_ramp/2
  let td = t0 + data_at_ps[k]*1e-12
  let td_start = td - data_ramp/2
  let td_end = td + data_ramp/2
  let t_sample = tc + sample_ps[k]*1e-12
  let t_hold_until = tc + hold_until_ps[k]*1e-12
  let tstop = t0 + stop_ps[k]*1e-12 + stop_later
{% if init == "ic" %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 $&c_open $&tc_start $&c_open $&tc_end $&c_closed ]
{% else %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 $&c_open 100e-12 $&c_open 125e-12 $&c_closed 200e-12 $&c_closed 225e-12 $&c_open $&tc_start $&c_open $&tc_end $&c_closed ]
{% endif %}
{% if lead %}
  alter @v{{ pin|lower }}[pwl] = [ 0 $&d_start $&tl_start $&d_start $&tl_end $&d_first $&td_start $&d_first $&td_end $&d_second ]
{% else %}
  alter @v{{ pin|lower }}[pwl] = [ 0 $&d_first $&td_start $&d_first $&td_end $&d_second ]
{% endif %}

  * RUN
  let tend = 0
{% if init == "ic" %}
  tran 0.5p $&tstop 0 $&max_step
{% else %}
  tran 0.5p $&tstop 0 $&max_step uic
{% endif %}
  let tend = time[length(time)-1]
  * tstop reaches tran rounded to 6 digits
  if tend ge tstop*(1 - 1e-5)
    echo "adkin point $&point status ok"
  else
    echo "adkin point $&point status short"
  end

  * EDGES AND LEVELS
  let t_last = tstop - 1e-12
{% if lead %}
  let t_cause_start = tl_start
{% else %}
  let t_cause_start = td_start
{% endif %}
  meas tran t_clock_50 when v({{ related_pin|lower }})=$&vmid {{ closing_edge }}=1 from=$&tc_start
  meas tran t_data_50 when v({{ pin|lower }})=$&vmid {{ data_edge }}=1 from=$&td_start
{% if lead %}
  meas tran t_lead_50 when v({{ pin|lower }})=$&vmid {{ lead_edge }}=1 from=$&tl_start
{% endif %}
  meas tran v_out_before find v({{ output|lower }}) at=$&t_cause_start
  meas tran v_out_sample find v({{ output|lower }}) at=$&t_sample
  meas tran v_out_worst {{ "min" if output_edge == "rise" else "max" }} v({{ output|lower }}) from=$&t_sample to=$&t_hold_until
  meas tran v_out_end find v({{ output|lower }}) at=$&t_last
{% if purpose == "reference" %}
  meas tran t_out_50 when v({{ output|lower }})=$&vmid {{ output_edge }}=1 from=$&t_cause_start
  meas tran t_out_near_new when v({{ output|lower }})=$&v_near_new {{ output_edge }}=1 from=$&t_cause_start
{% endif %}

  * REPORT
  let point_clock_slew_ps = clock_slew_ps[k]
  let point_data_slew_ps = data_slew_ps[k]
  let point_offset_ps = data_at_ps[k] - clock_at_ps[k]
{% for name in names %}
  echo "adkin meas $&point {{ name }} $&{{ name }}"
{% endfor %}
  destroy all
  let k = k + 1
end
.endc

.end
