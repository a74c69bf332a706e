* {{ cell }} input pin capacitance, {{ conditions.name }}, init {{ init }}
* One transient per point: the side inputs move to their state, then the measured pin pulses once
* unmeasured, rises and falls.
* Capacitance is the charge from the pin's source over each swing divided by vdd.

.param vdd={{ conditions.vdd }}
.param pin_slew={{ slew_ps }}p
.temp {{ conditions.temp_c }}
.option klu
{% if spice_options %}
.option {{ spice_options|join(' ') }}
{% endif %}

.include "{{ models }}"
.include "{{ netlist }}"

vvdd VDD 0 {vdd}
vvss VSS 0 0
{% for name in inputs -%}
v{{ name|lower }} {{ name }} 0 pwl(0 0 1p 0)
{% endfor -%}
{% for name, value in ties.items() -%}
v{{ name|lower }} {{ name }} 0 {{ value }}
{% endfor -%}
xdut {{ ports|join(' ') }} {{ cell }}
{% for name in outputs -%}
cload_{{ name|lower }} {{ name }} 0 {{ load_ff }}f
{% endfor -%}
{% if init == "ic" and ic %}
.ic {% for node, level in ic.items() %}v(xdut.{{ node }})={{ level }} {% endfor +%}
{% endif %}

.control
save {% for name in inputs %}i(v{{ name|lower }}) {% endfor +%}

let vdd = {{ conditions.vdd }}
let ramp = {{ slew_ps }}e-12/0.8
* hold after every edge (the settling charge counted grows by about 0.5 % per doubling)
let hold = 150e-12
* a one-entry vector is a scalar that ngspice cannot index, so every list ends in an unused 0
compose index values {% for p in points %}{{ p.index }} {% endfor %}0
{% for name in inputs %}
* {{ name }}: 0 held low, 1 held high, 2 measured
compose mode_{{ name|lower }} values {% for p in points %}{{ p.modes[name] }} {% endfor %}0
{% endfor %}
let k = 0

while k < length(index) - 1
  * STIMULUS
  let point = index[k]
{% if init == "ic" %}
  let t0 = 0
{% else %}
  * write cycle from power-up: data low, one clock pulse where the cell has a clock
  let t0 = 400e-12
{% endif %}
  let ts = t0 + 20e-12
  let tse = ts + ramp

  * unmeasured pulse
  * Stack nodes inside the cell keep settling for nanoseconds after an edge, so the first pulse
  * from .ic or the write cycle starts from a state that no later pulse sees. Measuring the
  * second pulse makes the rise and fall charges agree.
  let tp = tse + hold
  let tpe = tp + ramp
  let tq = tpe + hold
  let tqe = tq + ramp

  * measured pulse
  let tr = tqe + hold
  let tre = tr + ramp
  let tf = tre + hold
  let tfe = tf + ramp
  let tstop = tfe + hold
{% for name in inputs %}
{% if init != "ic" and name == clock_pin and clock_active_edge == "fall" %}
  * {{ name }} is active low: it idles high and its write pulse goes low, then it takes its level at ts
  if mode_{{ name|lower }}[k] eq 2
    alter @v{{ name|lower }}[pwl] = [ 0 $&vdd 100e-12 $&vdd 125e-12 0 200e-12 0 225e-12 $&vdd $&ts $&vdd $&tse 0 $&tp 0 $&tpe $&vdd $&tq $&vdd $&tqe 0 $&tr 0 $&tre $&vdd $&tf $&vdd $&tfe 0 ]
  else
    if mode_{{ name|lower }}[k] eq 1
      alter @v{{ name|lower }}[pwl] = [ 0 $&vdd 100e-12 $&vdd 125e-12 0 200e-12 0 225e-12 $&vdd $&tstop $&vdd ]
    else
      alter @v{{ name|lower }}[pwl] = [ 0 $&vdd 100e-12 $&vdd 125e-12 0 200e-12 0 225e-12 $&vdd $&ts $&vdd $&tse 0 $&tstop 0 ]
    end
  end
{% else %}
  if mode_{{ name|lower }}[k] eq 2
    alter @v{{ name|lower }}[pwl] = [ 0 0 {% if init != "ic" and name == clock_pin %}100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 {% endif %}$&tp 0 $&tpe $&vdd $&tq $&vdd $&tqe 0 $&tr 0 $&tre $&vdd $&tf $&vdd $&tfe 0 ]
  else
    if mode_{{ name|lower }}[k] eq 1
      alter @v{{ name|lower }}[pwl] = [ 0 0 {% if init != "ic" and name == clock_pin %}100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 {% endif %}$&ts 0 $&tse $&vdd ]
    else
      alter @v{{ name|lower }}[pwl] = [ 0 0 {% if init != "ic" and name == clock_pin %}100e-12 0 125e-12 $&vdd 200e-12 $&vdd 225e-12 0 {% endif %}$&tstop 0 ]
    end
  end
{% endif %}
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

  * CHARGE PER SWING
  let t_rise_from = tr - 5e-12
  let t_fall_from = tf - 5e-12
{% for name in inputs %}
  if mode_{{ name|lower }}[k] eq 2
    meas tran q_rise integ i(v{{ name|lower }}) from=$&t_rise_from to=$&t_fall_from
    meas tran q_fall integ i(v{{ name|lower }}) from=$&t_fall_from to=$&tstop
  end
{% endfor %}

  * REPORT
{% for name in names %}
  echo "adkin meas $&point {{ name }} $&{{ name }}"
{% endfor %}
  destroy all
  let k = k + 1
end
.endc

.end
