* {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} against {{ related_pin }}, {{ conditions.name }}, {{ purpose }} runs, init {{ init }}
* One transient per point: {{ related_pin }} rises once and {{ pin }} {{ "rises" if data_edge == "rise" else "falls" }} at its offset from that edge,
* both placed by their 50 % crossings. {{ output }} starts at {{ output_start }} and is sampled at the point's sample time.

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
v{{ related_pin|lower }} {{ related_pin }} 0 pwl(0 0 1p 0)
v{{ pin|lower }} {{ pin }} 0 pwl(0 0 1p 0)
{% for name, value in ties.items() -%}
v{{ name|lower }} {{ name }} 0 {{ value }}
{% endfor -%}
xdut {{ ports|join(' ') }} {{ cell }}
cload {{ output }} 0 {load}
{% if init == "ic" and ic %}
* {{ pin }} at its first level, {{ output }} stored at {{ output_start }}
.ic {% for node, level in ic.items() %}v(xdut.{{ node }})={{ level }} {% endfor +%}
{% endif %}

.control
save v({{ related_pin|lower }}) v({{ pin|lower }}) v({{ output|lower }})
let vdd = {{ conditions.vdd }}
let vmid = vdd/2
let d_first = {{ data_first }}*vdd
let d_second = {{ data_second }}*vdd
* output level 10 % of vdd short of its new rail
let v_near_new = {{ near_new_fraction }}*vdd
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
compose clock_slew_ps values {% for p in points %}{{ p.clock_slew_ps }} {% endfor %}0
compose data_slew_ps values {% for p in points %}{{ p.data_slew_ps }} {% endfor %}0
* clock and data 50 % times, sample time after the clock, end of run; compose takes "a -b" for a
* difference, so every entry is a positive time
compose clock_at_ps values {% for p in points %}{{ p.clock_at_ps }} {% endfor %}0
compose data_at_ps values {% for p in points %}{{ p.data_at_ps }} {% endfor %}0
compose sample_ps values {% for p in points %}{{ p.sample_ps }} {% endfor %}0
compose stop_ps values {% for p in points %}{{ p.stop_ps }} {% endfor %}0
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
{% if init == "ic" %}
  let t0 = 0
  let stop_later = 0
  let max_step = 2e-12
{% else %}
  * write cycle from power-up: {{ pin }} stores {{ output }} at {{ output_start }} on one {{ related_pin }} pulse,
  * then moves to its first level while {{ related_pin }} is low
  let t0 = 400e-12
  let d_store = {{ data_store }}*vdd
  * a run can stop short with "timestep too small" near its stop time, so a run from power-up
  * ends 3 ps later; the 2 ps step limit moves setup by 0.02 ps against none (tests/cases/second_sim)
  let stop_later = 3e-12
  let max_step = {{ "1e-12" if init == "write_fine" else "2e-12" }}
{% endif %}
  let clock_ramp = clock_slew_ps[k]*1e-12/0.8
  let data_ramp = data_slew_ps[k]*1e-12/0.8
  let tc = t0 + clock_at_ps[k]*1e-12
  let tc_start = tc - clock_ramp/2
  let tc_end = tc + clock_ramp/2
  let td = t0 + data_at_ps[k]*1e-12
  let td_start = td - data_ramp/2
  let td_end = td + data_ramp/2
  let t_sample = tc + sample_ps[k]*1e-12
  let tstop = t0 + stop_ps[k]*1e-12 + stop_later
{% if init == "ic" %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 0 $&tc_start 0 $&tc_end $&vdd ]
  alter @v{{ pin|lower }}[pwl] = [ 0 $&d_first $&td_start $&d_first $&td_end $&d_second ]
{% else %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 0 100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 $&tc_start 0 $&tc_end $&vdd ]
  alter @v{{ pin|lower }}[pwl] = [ 0 $&d_store 250e-12 $&d_store 275e-12 $&d_first $&td_start $&d_first $&td_end $&d_second ]
{% endif %}

  * RUN
  * A 2 ps step limit keeps clock-to-Q within 0.02 ps and the settle time within 0.1 ps of
  * ngspice's default (0.5 ps, the print step here) at a third of the run time.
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
  meas tran t_clock_50 when v({{ related_pin|lower }})=$&vmid rise=1 from=$&tc_start
  meas tran t_data_50 when v({{ pin|lower }})=$&vmid {{ data_edge }}=1 from=$&td_start
  meas tran v_out_before find v({{ output|lower }}) at=$&tc_start
  meas tran v_out_sample find v({{ output|lower }}) at=$&t_sample
  meas tran v_out_end find v({{ output|lower }}) at=$&t_last
{% if purpose == "reference" %}
  meas tran t_out_50 when v({{ output|lower }})=$&vmid {{ output_edge }}=1 from=$&tc_start
  meas tran t_out_near_new when v({{ output|lower }})=$&v_near_new {{ output_edge }}=1 from=$&tc_start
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
