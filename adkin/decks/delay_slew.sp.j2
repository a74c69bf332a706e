{% set clock_low, clock_high = ("0", "$&vdd") if clock_edge == "rise" else ("$&vdd", "0") %}
{% set data_first, data_second = ("0", "$&vdd") if data_start == 0 else ("$&vdd", "0") %}
{% set data_edges = ("rises", "falls") if data_start == 0 else ("falls", "rises") %}
* {{ cell }} {{ related_pin }} to {{ pin }} delay and slew, {{ conditions.name }}, init {{ init }}
* One transient per point: {{ data_pin }} {{ data_edges[0] }}, {{ related_pin }} {{ clock_edge }}s ({{ pin }} falls), {{ data_pin }} {{ data_edges[1] }}, {{ related_pin }} {{ clock_edge }}s ({{ pin }} rises).

.param vdd={{ conditions.vdd }}
.param data_slew={{ data_slew_ps }}p
.param window_base={{ window.base_ps }}p
.param window_per_ramp={{ window.per_ramp }}
.param window_per_ff={{ window.per_ff_ps }}p
.temp {{ conditions.temp_c }}
.option klu
{% if spice_options %}
.option {{ spice_options|join(' ') }}
{% endif %}
{% if init == "write_abstol" %}
.option abstol=1e-10
{% endif %}

.include "{{ models }}"
.include "{{ netlist }}"

vvdd VDD 0 {vdd}
vvss VSS 0 0
v{{ related_pin|lower }} {{ related_pin }} 0 pwl(0 0 1p 0)
v{{ data_pin|lower }} {{ data_pin }} 0 pwl(0 0 1p 0)
{% for name, value in ties.items() -%}
v{{ name|lower }} {{ name }} 0 {{ value }}
{% endfor -%}
xdut {{ ports|join(' ') }} {{ cell }}
cload {{ pin }} 0 1f
{% if init == "ic" and ic %}
* stored {{ pin }} high before the first edge
.ic {% for node, level in ic.items() %}v(xdut.{{ node }})={{ level }} {% endfor +%}
{% endif %}

.control
save v({{ related_pin|lower }}) v({{ pin|lower }})
let vdd = {{ conditions.vdd }}
let vmid = vdd/2
let data_ramp = {{ data_slew_ps }}e-12/0.8
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
compose slew_ps values {% for p in points %}{{ p.clock_slew_ps }} {% endfor %}0
compose load_ff values {% for p in points %}{{ p.load_ff }} {% endfor %}0
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
  let clock_ramp = slew_ps[k]*1e-12/0.8
  let window = {{ window.base_ps }}e-12 + {{ window.per_ramp }}*clock_ramp + {{ window.per_ff_ps }}e-12*load_ff[k]
{% if init == "ic" %}
  let t0 = 0
{% else %}
  * write cycle from power-up: {{ data_pin }} {{ "low" if data_start == 0 else "high" }}, one {{ related_pin }} pulse stores {{ pin }} high,
  * then one window for {{ pin }} to settle under its load
  let t0 = 225e-12 + window
{% endif %}
  let td1 = t0 + 10e-12
  let td1e = td1 + data_ramp
  let tc1 = td1e + 60e-12
  let tc1e = tc1 + clock_ramp
  let tw1 = tc1 + clock_ramp/2 + window
  let tw1e = tw1 + clock_ramp
  let td2 = tw1e + 20e-12
  let td2e = td2 + data_ramp
  let tc2 = td2e + 60e-12
  let tc2e = tc2 + clock_ramp
  let tstop = tc2 + clock_ramp/2 + window
  let tsettled = tstop - 1e-12
  alter cload = load_ff[k]*1e-15
{% if init == "ic" %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 {{ clock_low }} $&tc1 {{ clock_low }} $&tc1e {{ clock_high }} $&tw1 {{ clock_high }} $&tw1e {{ clock_low }} $&tc2 {{ clock_low }} $&tc2e {{ clock_high }} ]
{% else %}
  alter @v{{ related_pin|lower }}[pwl] = [ 0 {{ clock_low }} 100e-12 {{ clock_low }} 125e-12 {{ clock_high }} 200e-12 {{ clock_high }} 225e-12 {{ clock_low }} $&tc1 {{ clock_low }} $&tc1e {{ clock_high }} $&tw1 {{ clock_high }} $&tw1e {{ clock_low }} $&tc2 {{ clock_low }} $&tc2e {{ clock_high }} ]
{% endif %}
  alter @v{{ data_pin|lower }}[pwl] = [ 0 {{ data_first }} $&td1 {{ data_first }} $&td1e {{ data_second }} $&td2 {{ data_second }} $&td2e {{ data_first }} ]

  * RUN
  let tend = 0
{% if init == "ic" %}
  tran 0.5p $&tstop
{% else %}
  tran 0.5p $&tstop uic
{% endif %}
  let tend = time[length(time)-1]
  * tstop reaches tran rounded to 6 digits
  if tend ge tstop*(1 - 1e-5)
    echo "adkin point $&point status ok"
  else
    echo "adkin point $&point status short"
  end

  * FIRST EDGE, {{ pin }} FALLS
  meas tran t_clk_{{ clock_edge }}_1_50 when v({{ related_pin|lower }})=$&vmid {{ clock_edge }}=1 from=$&tc1
  meas tran t_out_fall_50 when v({{ pin|lower }})=$&vmid fall=1 from=$&t0
  meas tran v_before_fall find v({{ pin|lower }}) at=$&tc1
  meas tran v_after_fall find v({{ pin|lower }}) at=$&tw1
  let fall_hi = v_before_fall
  let fall_lo = v_after_fall
  let fall_90 = fall_lo + 0.9*(fall_hi - fall_lo)
  let fall_10 = fall_lo + 0.1*(fall_hi - fall_lo)
  meas tran t_out_fall_90 when v({{ pin|lower }})=$&fall_90 fall=1 from=$&t0
  meas tran t_out_fall_10 when v({{ pin|lower }})=$&fall_10 fall=1 from=$&t0
  * the same 10 % point with the swing taken to the rail, to see how far the settled level is from it
  let fall_10_rail = 0.1*fall_hi
  meas tran t_out_fall_10_rail when v({{ pin|lower }})=$&fall_10_rail fall=1 from=$&t0

  * SECOND EDGE, {{ pin }} RISES
  meas tran t_clk_{{ clock_edge }}_2_50 when v({{ related_pin|lower }})=$&vmid {{ clock_edge }}=1 from=$&tc2
  meas tran t_out_rise_50 when v({{ pin|lower }})=$&vmid rise=1 from=$&t0
  meas tran v_before_rise find v({{ pin|lower }}) at=$&tc2
  meas tran v_after_rise find v({{ pin|lower }}) at=$&tsettled
  let rise_lo = v_before_rise
  let rise_hi = v_after_rise
  let rise_10 = rise_lo + 0.1*(rise_hi - rise_lo)
  let rise_90 = rise_lo + 0.9*(rise_hi - rise_lo)
  meas tran t_out_rise_10 when v({{ pin|lower }})=$&rise_10 rise=1 from=$&t0
  meas tran t_out_rise_90 when v({{ pin|lower }})=$&rise_90 rise=1 from=$&t0
  let rise_90_rail = rise_lo + 0.9*(vdd - rise_lo)
  meas tran t_out_rise_90_rail when v({{ pin|lower }})=$&rise_90_rail rise=1 from=$&t0
{% if probe %}

  * WINDOW PROBE: THE LAST ENTRY OF {{ pin }} INTO {{ '%g' % probe.band_pct }} % OF ITS SWING ABOUT THE LEVEL AT THE WINDOW'S END
  let fall_band = fall_lo + {{ probe.band_pct / 100 }}*(fall_hi - fall_lo)
  let rise_band = rise_hi - {{ probe.band_pct / 100 }}*(rise_hi - rise_lo)
  meas tran t_out_fall_settled when v({{ pin|lower }})=$&fall_band fall=last from=$&tc1 to=$&tw1
  meas tran t_out_rise_settled when v({{ pin|lower }})=$&rise_band rise=last from=$&tc2 to=$&tstop
{% endif %}

  * REPORT
  let t_window_1_end = tw1
  let t_window_2_end = tstop
  let point_slew_ps = slew_ps[k]
  let point_load_ff = load_ff[k]
{% for name in names %}
  echo "adkin meas $&point {{ name }} $&{{ name }}"
{% endfor %}
  destroy all
  let k = k + 1
end
.endc

.end
