{% set output_edges = {"negative_unate": ("fall", "rise"), "positive_unate": ("rise", "fall")}[timing_sense] %}
{% set first, second = output_edges %}
* {{ cell }} {{ related_pin }} to {{ pin }} combinational delay and slew, {{ conditions.name }}, init {{ init }}
* One transient per point: {{ related_pin }} rises ({{ pin }} {{ first }}s), then {{ related_pin }} falls ({{ pin }} {{ second }}s).

.param vdd={{ conditions.vdd }}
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
{% for name, value in ties.items() -%}
{% if name in moves %}
v{{ name|lower }} {{ name }} 0 pwl(0 {{ value }} 1p {{ value }})
{% else %}
v{{ name|lower }} {{ name }} 0 {{ value }}
{% endif %}
{% endfor -%}
xdut {{ ports|join(' ') }} {{ cell }}
cload {{ pin }} 0 1f

.control
save v({{ related_pin|lower }}) v({{ pin|lower }})
let vdd = {{ conditions.vdd }}
let vmid = vdd/2
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
compose slew_ps values {% for p in points %}{{ p.clock_slew_ps }} {% endfor %}0
compose load_ff values {% for p in points %}{{ p.load_ff }} {% endfor %}0
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
  let ramp = slew_ps[k]*1e-12/0.8
  let window = {{ window.base_ps }}e-12 + {{ window.per_ramp }}*ramp + {{ window.per_ff_ps }}e-12*load_ff[k]
{% if init == "ic" %}
  let t0 = 0
{% else %}
  * power-up with uic: the cell has no stored state, so one window lets {{ pin }} settle
  let t0 = 20e-12 + window
{% endif %}
  let tr = t0 + 20e-12
  let tre = tr + ramp
  let tw1 = tr + ramp/2 + window
{% if moves %}
  * moved side pins ({{ moves|join(', ') }}) step after the first window, and {{ related_pin }} falls 60 ps after they settle
  let tm = tw1
  let tme = tm + {{ data_slew_ps }}e-12/0.8
  let tf = tme + 60e-12
{% else %}
  let tf = tw1
{% endif %}
  let tfe = tf + ramp
  let tstop = tf + ramp/2 + window
  let tsettled = tstop - 1e-12
  alter cload = load_ff[k]*1e-15
  alter @v{{ related_pin|lower }}[pwl] = [ 0 0 $&tr 0 $&tre $&vdd $&tf $&vdd $&tfe 0 ]
{% for name, value in moves.items() %}
  alter @v{{ name|lower }}[pwl] = [ 0 {{ ties[name] }} $&tm {{ ties[name] }} $&tme {{ value }} ]
{% endfor %}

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

  * FIRST EDGE, {{ related_pin }} RISES, {{ pin }} {{ first|upper }}S
  meas tran t_in_rise_50 when v({{ related_pin|lower }})=$&vmid rise=1 from=$&t0
  meas tran t_out_{{ first }}_50 when v({{ pin|lower }})=$&vmid {{ first }}=1 from=$&t0
  meas tran v_before_{{ first }} find v({{ pin|lower }}) at=$&tr
  meas tran v_after_{{ first }} find v({{ pin|lower }}) at=$&tw1
{% if first == "rise" %}
  let rise_lo = v_before_rise
  let rise_hi = v_after_rise
{% else %}
  let fall_hi = v_before_fall
  let fall_lo = v_after_fall
{% endif %}

  * SECOND EDGE, {{ related_pin }} FALLS, {{ pin }} {{ second|upper }}S
  meas tran t_in_fall_50 when v({{ related_pin|lower }})=$&vmid fall=1 from=$&t0
  meas tran t_out_{{ second }}_50 when v({{ pin|lower }})=$&vmid {{ second }}=1 from=$&t0
  meas tran v_before_{{ second }} find v({{ pin|lower }}) at=$&tf
  meas tran v_after_{{ second }} find v({{ pin|lower }}) at=$&tsettled
{% if second == "rise" %}
  let rise_lo = v_before_rise
  let rise_hi = v_after_rise
{% else %}
  let fall_hi = v_before_fall
  let fall_lo = v_after_fall
{% endif %}

  * SLEW LEVELS, 10 % AND 90 % OF THE SETTLED SWING
  let rise_10 = rise_lo + 0.1*(rise_hi - rise_lo)
  let rise_90 = rise_lo + 0.9*(rise_hi - rise_lo)
  let fall_90 = fall_lo + 0.9*(fall_hi - fall_lo)
  let fall_10 = fall_lo + 0.1*(fall_hi - fall_lo)
  meas tran t_out_rise_10 when v({{ pin|lower }})=$&rise_10 rise=1 from=$&t0
  meas tran t_out_rise_90 when v({{ pin|lower }})=$&rise_90 rise=1 from=$&t0
  meas tran t_out_fall_90 when v({{ pin|lower }})=$&fall_90 fall=1 from=$&t0
  meas tran t_out_fall_10 when v({{ pin|lower }})=$&fall_10 fall=1 from=$&t0

  * THE SAME END POINTS WITH THE SWING TAKEN TO THE RAIL
  let rise_90_rail = rise_lo + 0.9*(vdd - rise_lo)
  let fall_10_rail = 0.1*fall_hi
  meas tran t_out_rise_90_rail when v({{ pin|lower }})=$&rise_90_rail rise=1 from=$&t0
  meas tran t_out_fall_10_rail when v({{ pin|lower }})=$&fall_10_rail fall=1 from=$&t0
{% if probe %}

  * WINDOW PROBE: THE LAST ENTRY OF {{ pin }} INTO {{ '%g' % probe.band_pct }} % OF ITS SWING ABOUT THE LEVEL AT THE WINDOW'S END
  let fall_band = fall_lo + {{ probe.band_pct / 100 }}*(fall_hi - fall_lo)
  let rise_band = rise_hi - {{ probe.band_pct / 100 }}*(rise_hi - rise_lo)
  meas tran t_out_{{ first }}_settled when v({{ pin|lower }})=$&{{ first }}_band {{ first }}=last from=$&tr to=$&tw1
  meas tran t_out_{{ second }}_settled when v({{ pin|lower }})=$&{{ second }}_band {{ second }}=last from=$&tf to=$&tstop
{% endif %}

  * REPORT
  let t_{{ first }}_window_end = tw1
  let t_{{ second }}_window_end = tstop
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
