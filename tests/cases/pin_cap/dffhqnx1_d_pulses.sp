* DFFHQNx1_ASAP7_75t_R, D charge per swing over three pulses, by hold time, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/pin_cap/dffhqnx1_d_pulses.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/DFFHQNx1_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 pwl(0 0 1p 0)
vd D 0 pwl(0 0 1p 0)
xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
cload QN 0 1.44f

* same storage levels as the characterisation deck (D low, QN high)
.ic v(xdut.n_m3_d)=0.7 v(xdut.n_m6_d)=0 v(xdut.n_m7_d)=0 v(xdut.n_m10_d)=0.7

.control
* The control block cannot read .param values, so it keeps its own copies.
save i(vd) v(xdut.n_m3_s) v(xdut.n_m15_s)
let vdd = 0.7
let ramp = 20e-12/0.8

foreach clk 0 1
  foreach hold_ps 50 150 300 500 1000 2000 4000
    * STIMULUS
    * CLK rises at 20 ps for the CLK-high runs. D then makes three pulses, with the same hold
    * after every edge.
    let hold = $hold_ps*1e-12
    let period = 2*(ramp + hold)
    if $clk eq 1
      alter @vclk[pwl] = [ 0 0 20e-12 0 45e-12 $&vdd ]
    else
      alter @vclk[pwl] = [ 0 0 1e-9 0 ]
    end
    let r1 = 45e-12 + hold
    let r2 = r1 + period
    let r3 = r2 + period
    let f1 = r1 + ramp + hold
    let f2 = f1 + period
    let f3 = f2 + period
    let r1e = r1 + ramp
    let r2e = r2 + ramp
    let r3e = r3 + ramp
    let f1e = f1 + ramp
    let f2e = f2 + ramp
    let f3e = f3 + ramp
    alter @vd[pwl] = [ 0 0 $&r1 0 $&r1e $&vdd $&f1 $&vdd $&f1e 0 $&r2 0 $&r2e $&vdd $&f2 $&vdd $&f2e 0 $&r3 0 $&r3e $&vdd $&f3 $&vdd $&f3e 0 ]
    let tstop = f3e + hold

    * RUN
    tran 0.5p $&tstop 0 1p

    * CHARGE PER SWING AND STACK NODES BEFORE EACH EDGE
    * n_m3_s lies between NM2 (gate D) and NM3, n_m15_s between NM14 (gate D) and NM15.
    foreach pulse 1 2 3
      if $pulse eq 1
        let tr = r1
        let tf = f1
      end
      if $pulse eq 2
        let tr = r2
        let tf = f2
      end
      if $pulse eq 3
        let tr = r3
        let tf = f3
      end
      let rise_from = tr - 5e-12
      let fall_from = tf - 5e-12
      let fall_to = tf + ramp + hold - 5e-12
      meas tran q_rise integ i(vd) from=$&rise_from to=$&fall_from
      meas tran q_fall integ i(vd) from=$&fall_from to=$&fall_to
      meas tran n3_rise find v(xdut.n_m3_s) at=$&rise_from
      meas tran n15_fall find v(xdut.n_m15_s) at=$&fall_from
      let rise_ff = -q_rise/vdd*1e15
      let fall_ff = q_fall/vdd*1e15
      echo "figure clk $clk hold $hold_ps pulse $pulse rise $&rise_ff fall $&fall_ff n_m3_s before rise $&n3_rise n_m15_s before fall $&n15_fall"
    end
    destroy all
  end
end
.endc

.end
