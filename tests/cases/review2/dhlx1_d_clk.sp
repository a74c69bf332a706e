* DHLx1_ASAP7_75t_R, D against the closing CLK fall, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/review2/dhlx1_d_clk.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.param clk_slew=20p
.param d_slew=20p
.param clk_close_mid=600p
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/DHLx1_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
* CLK starts high, so the latch is transparent and the operating point follows D.
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 pwl(0 {vdd} {clk_close_mid-clk_slew/1.6} {vdd} {clk_close_mid+clk_slew/1.6} 0)
vd D 0 pwl(0 0 1p 0)
x1 VSS VDD CLK D Q DHLx1_ASAP7_75t_R
cload Q 0 1.44f

.control
* The control block cannot read .param values, so it keeps its own copies.
save v(clk) v(d) v(q)
let vdd = 0.7
let vmid = vdd/2
let d_ramp = 20e-12/0.8
let clk_close = 600e-12
let t_after = clk_close + 200e-12
let tstop = 900e-12
let t_last = tstop - 10e-12

* SETUP REFERENCE, D SETTLES BEFORE CLK FALLS
compose lead_ps values 300 200
echo "columns: d_edge d_lead_ps clk_to_q_ps d_to_q_ps q_at_close_v"
let j = 0
while j < 2
  let d_start = clk_close - lead_ps[j]*1e-12 - d_ramp/2
  let d_end = d_start + d_ramp
  let lead = lead_ps[j]

  alter @vd[pwl] = [ 0 0 $&d_start 0 $&d_end $&vdd ]
  tran 0.5p $&tstop 0 1p
  meas tran t_clk when v(clk)=$&vmid fall=1
  meas tran t_d when v(d)=$&vmid rise=1
  meas tran t_q when v(q)=$&vmid rise=1
  meas tran q_close find v(q) at=$&clk_close
  let clk_to_q_ps = (t_q - t_clk)*1e12
  let d_to_q_ps = (t_q - t_d)*1e12
  echo "setup rise $&lead $&clk_to_q_ps $&d_to_q_ps $&q_close"
  destroy all

  alter @vd[pwl] = [ 0 $&vdd $&d_start $&vdd $&d_end 0 ]
  tran 0.5p $&tstop 0 1p
  meas tran t_clk when v(clk)=$&vmid fall=1
  meas tran t_d when v(d)=$&vmid fall=1
  meas tran t_q when v(q)=$&vmid fall=1
  meas tran q_close find v(q) at=$&clk_close
  let clk_to_q_ps = (t_q - t_clk)*1e12
  let d_to_q_ps = (t_q - t_d)*1e12
  echo "setup fall $&lead $&clk_to_q_ps $&d_to_q_ps $&q_close"
  destroy all

  let j = j + 1
end

* HOLD SWEEP
* D reaches the new value 300 ps before CLK falls and returns to the old value
* hold_ps after the CLK 50 % point (negative is before). Q must keep the new value.
let d1_start = clk_close - 300e-12 - d_ramp/2
let d1_end = d1_start + d_ramp
* q_worst_after_v is the minimum after CLK falls for a falling D and the maximum for a rising D.
echo "columns: d_edge hold_ps q_at_close_v q_worst_after_v q_at_close_plus_200_v q_end_v q_lost_50_ps"
* Each row of the sweep has a first hold_ps, a step, a count and the D edges it runs.
* The 0.1 ps row brackets the last lost rising-D point of the 2 ps row.
* A negative first value is set after compose, which reads "0 -20" as a subtraction.
compose seg_first values 0 2
let seg_first[0] = 0 - 20
compose seg_step values 2 0.1
compose seg_count values 31 21
compose seg_fall values 1 0
compose seg_rise values 1 1
let s = 0
while s < 2
  let k = 0
  while k < seg_count[s]
    let hold_ps = seg_first[s] + seg_step[s]*k
    let d2_start = clk_close + hold_ps*1e-12 - d_ramp/2
    let d2_end = d2_start + d_ramp

    if seg_fall[s] gt 0
      alter @vd[pwl] = [ 0 0 $&d1_start 0 $&d1_end $&vdd $&d2_start $&vdd $&d2_end 0 ]
      tran 0.5p $&tstop 0 1p
      meas tran q_close find v(q) at=$&clk_close
      meas tran q_min min v(q) from=$&clk_close to=$&t_last
      meas tran q_after find v(q) at=$&t_after
      meas tran q_end find v(q) at=$&t_last
      set lost_ps = none
      if q_end lt vmid
        meas tran t_lost when v(q)=$&vmid fall=1 from=$&clk_close
        let lost = (t_lost - clk_close)*1e12
        set lost_ps = "$&lost"
      end
      echo "hold fall $&hold_ps $&q_close $&q_min $&q_after $&q_end $lost_ps"
      destroy all
    end

    if seg_rise[s] gt 0
      alter @vd[pwl] = [ 0 $&vdd $&d1_start $&vdd $&d1_end 0 $&d2_start 0 $&d2_end $&vdd ]
      tran 0.5p $&tstop 0 1p
      meas tran q_close find v(q) at=$&clk_close
      meas tran q_max max v(q) from=$&clk_close to=$&t_last
      meas tran q_after find v(q) at=$&t_after
      meas tran q_end find v(q) at=$&t_last
      set lost_ps = none
      if q_end gt vmid
        meas tran t_lost when v(q)=$&vmid rise=1 from=$&clk_close
        let lost = (t_lost - clk_close)*1e12
        set lost_ps = "$&lost"
      end
      echo "hold rise $&hold_ps $&q_close $&q_max $&q_after $&q_end $lost_ps"
      destroy all
    end

    let k = k + 1
  end
  let s = s + 1
end
.endc

.end
