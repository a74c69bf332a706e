* {{ cell }} {{ pin }} {{ timing_type }} {{ constraint }} against {{ related_pin }}, {{ conditions.name }}, {{ purpose }} runs, init {{ init }}
* One transient per point: {{ related_pin }} rises once, stays high for the high phase and falls.
* {{ pin }} {{ "rises" if data_edge == "rise" else "falls" }} at its offset from the rising edge, both placed by their 50 % crossings.
* {{ output }} either pulses (within 10 % of vdd of its high rail at the sample time and above 50 % from
* there until {{ related_pin }} falls) or stays low (peak below 10 % of vdd) through the high phase.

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

.control
save v({{ related_pin|lower }}) v({{ pin|lower }}) v({{ output|lower }})
let vdd = {{ conditions.vdd }}
let vmid = vdd/2
let v90 = 0.9*vdd
let d_first = {{ data_first }}*vdd
let d_second = {{ data_second }}*vdd
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
compose clock_slew_ps values {% for p in points %}{{ p.clock_slew_ps }} {% endfor %}0
compose data_slew_ps values {% for p in points %}{{ p.data_slew_ps }} {% endfor %}0
* rising clock and data 50 % times, sample time after the clock, high phase, end of run; compose
* takes "a -b" for a difference, so every entry is a positive time
compose clock_at_ps values {% for p in points %}{{ p.clock_at_ps }} {% endfor %}0
compose data_at_ps values {% for p in points %}{{ p.data_at_ps }} {% endfor %}0
compose sample_ps values {% for p in points %}{{ p.sample_ps }} {% endfor %}0
compose high_ps values {% for p in points %}{{ p.high_ps }} {% endfor %}0
compose stop_ps values {% for p in points %}{{ p.stop_ps }} {% endfor %}0
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
{% if init == "ic" %}
  * from the operating point with CLK low
  let t0 = 0
  let stop_later = 0
{% else %}
  * write cycle from power-up: one {{ related_pin }} pulse with {{ pin }} at its first level, so the
  * latch's stack nodes start where a clock pulse leaves them and not at the leakage level of the
  * operating point; a run can stop short with "timestep too small" near its stop time, so this
  * one ends 3 ps later
  let t0 = 400e-12
  let stop_later = 3e-12
{% endif %}
  let max_step = {{ "1e-12" if init == "write_fine" else "2e-12" }}
  let clock_ramp = clock_slew_ps[k]*1e-12/0.8
  let data_ramp = data_slew_ps[k]*1e-12/0.8
  let tc = t0 + clock_at_ps[k]*1e-12
  let tc_start = tc - clock_ramp/2
  let tc_end = tc + clock_ramp/2
  let t_sample = tc + sample_ps[k]*1e-12
  let tf = tc + high_ps[k]*1e-12
  let tf_start = tf - clock_ramp/2
  let tf_end = tf + clock_ramp/2
  let td = t0 + data_at_ps[k]*1e-12
  let td_start = td - data_ramp/2
  let td_end = td + data_ramp/2
  let tstop = t0 + stop_ps[k]*1e-12 + stop_later
{% if init == "ic" %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 0 $&tc_start 0 $&tc_end $&vdd $&tf_start $&vdd $&tf_end 0 ]
{% else %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 0 100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 $&tc_start 0 $&tc_end $&vdd $&tf_start $&vdd $&tf_end 0 ]
{% endif %}
  alter @v{{ pin|lower }}[pwl] = [ 0 $&d_first $&td_start $&d_first $&td_end $&d_second ]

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

  * EDGES AND LEVELS OVER THE HIGH PHASE
  * The lowest level is taken after both the first 90 % crossing and the sample time; without a
  * 90 % crossing it is the level at the end of the high phase, which the pulse test does not read.
  meas tran t_clock_50 when v({{ related_pin|lower }})=$&vmid rise=1 from=$&tc_start
  meas tran t_data_50 when v({{ pin|lower }})=$&vmid {{ data_edge }}=1 from=$&td_start
  meas tran v_out_before find v({{ output|lower }}) at=$&tc_start
  meas tran v_out_peak max v({{ output|lower }}) from=$&tc_start to=$&tf_start
  meas tran v_out_sample find v({{ output|lower }}) at=$&t_sample
  if v_out_peak ge v90
    meas tran t_out_90 when v({{ output|lower }})=$&v90 rise=1 from=$&tc_start
    let t_low_from = t_out_90
    if t_sample gt t_out_90
      let t_low_from = t_sample
    end
    meas tran v_out_low_after min v({{ output|lower }}) from=$&t_low_from to=$&tf_start
  else
    meas tran v_out_low_after find v({{ output|lower }}) at=$&tf_start
  end
{% if purpose == "reference" %}
  meas tran t_out_50 when v({{ output|lower }})=$&vmid rise=1 from=$&tc_start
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
