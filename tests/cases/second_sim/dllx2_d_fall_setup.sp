* DLLx2_ASAP7_75t_R D falling against the closing CLK rise, setup by the latch pass test, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/second_sim/dllx2_d_fall_setup.sp
* The latch is open while CLK is low. Every point runs twice. The write variant starts from power-up
* (uic): CLK pulses high once with D high, which closes and reopens the latch with Q high. The
* operating-point variant starts from the DC solution with the latch open and has no pulse. D stays
* high until its edge. A step passes when Q is within 10 % of vdd of 0 V at the sample time and
* stays below 50 % from then until 200 ps plus the clock ramp after CLK 50 %. The sample time is
* CLK 50 %, or 1.1 reference settle times after D 50 % where that comes later. Each line starting
* "probe" is a result, and every transient runs with a 2 ps step limit.

.param vdd=0.7
.param load=1.44f
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/DLLx2_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
vvdd VDD 0 pwl(0 0 20p {vdd})
vvss VSS 0 0
vclk CLK 0 pwl(0 0 1p 0)
vd D 0 pwl(0 {vdd} 1p {vdd})
xdut VSS VDD CLK D Q DLLx2_ASAP7_75t_R
cload Q 0 {load}

.control
* The control block cannot read .param values, so it keeps its own copies.
save v(clk) v(d) v(q) v(xdut.n_m13_d)
let vdd = 0.7
let vmid = vdd/2
let v_near_low = 0.1*vdd

* points as (D slew, CLK slew) in ps, index_1 and index_2 order; the last entry is unused
compose data_slew_ps values 160 320 0
compose clock_slew_ps values 20 320 0
* start: 1 is the write cycle from power-up, 0 the operating point
compose write_start values 1 0 0
let max_step = 2e-12
* bisection bracket (D 50 % less CLK 50 %, ps) and the fine sweep around its result
let safe_ps = -150
let unsafe_ps = 150
let bisection_steps = 14
let sweep_half_ps = 1.0
let sweep_step_ps = 0.1

* write pulse: CLK 50 % at 100 ps and 250 ps, 20 ps slew
let write_ramp = 20e-12/0.8
let w1 = 100e-12 - write_ramp/2
let w2 = 100e-12 + write_ramp/2
let w3 = 250e-12 - write_ramp/2
let w4 = 250e-12 + write_ramp/2

* A vector set after a tran lands in that run's plot, which destroy all removes, unless it
* already exists here in the constants.
let window = 0
let d2q_ps = 0
let settle_ps = 0
let window_ps = 0
let sample_ps = 0
let hold_until_ps = 0
let stack_at_close = 0
let stack_at_d = 0
let stack_last_pass = 0
let q_last_pass = 0
let sweep_last_pass = 0
let sweep_flips = 0
let previous_pass = 0

echo "columns: sweep start d_slew_ps clk_slew_ps offset_ps placed_ps sample_ps q_at_sample_v q_worst_v q_at_clk_v n_m13_d_at_d_v n_m13_d_at_clk_v pass pass_at_clk"
let p = 0
while p < length(data_slew_ps) - 1
  let variant = 0
  while variant < length(write_start) - 1
    let from_write = write_start[variant]
    let d_slew = data_slew_ps[p]
    let c_slew = clock_slew_ps[p]
    let data_ramp = d_slew*1e-12/0.8
    let clock_ramp = c_slew*1e-12/0.8
    let far = (600 + 2*(d_slew + c_slew))*1e-12
    let tc = 300e-12 + far + data_ramp/2 + 20e-12
    let tc_start = tc - clock_ramp/2
    let tc_end = tc + clock_ramp/2
    let t_before_close = tc_start - 1e-12
    let after_closing = 200e-12 + clock_ramp
    if from_write
      alter @vvdd[pwl] = [ 0 0 20e-12 $&vdd ]
      alter @vclk[pwl] = [ 0 0 $&w1 0 $&w2 $&vdd $&w3 $&vdd $&w4 0 $&tc_start 0 $&tc_end $&vdd ]
    else
      alter @vvdd[pwl] = [ 0 $&vdd 1e-12 $&vdd ]
      alter @vclk[pwl] = [ 0 0 $&tc_start 0 $&tc_end $&vdd ]
    end

    * REFERENCE RUN, D 50 % at 600 ps plus twice both slews before CLK 50 %
    let td_start = tc - far - data_ramp/2
    let td_end = td_start + data_ramp
    let tstop = tc + after_closing + 2e-12
    alter @vd[pwl] = [ 0 $&vdd $&td_start $&vdd $&td_end 0 ]
    if from_write
      tran 0.5p $&tstop 0 $&max_step uic
    else
      tran 0.5p $&tstop 0 $&max_step
    end
    meas tran t_clk when v(clk)=$&vmid rise=1 from=$&tc_start
    meas tran t_d when v(d)=$&vmid fall=1 from=$&td_start
    meas tran t_q_50 when v(q)=$&vmid fall=1 from=$&td_start
    meas tran t_q_near when v(q)=$&v_near_low fall=1 from=$&td_start
    meas tran q_before find v(q) at=$&td_start
    meas tran q_at_clk find v(q) at=$&t_clk
    meas tran stack_ref_d find v(xdut.n_m13_d) at=$&td_start
    meas tran stack_ref_close find v(xdut.n_m13_d) at=$&t_before_close
    let t_hold = t_clk + after_closing
    meas tran q_worst max v(q) from=$&t_clk to=$&t_hold
    let d2q_ps = (t_q_50 - t_d)*1e12
    let settle_ps = (t_q_near - t_d)*1e12
    let window = 1.1*(t_q_near - t_d)
    let window_ps = window*1e12
    echo "probe reference start $&from_write $&d_slew $&c_slew: q_before $&q_before q_at_clk $&q_at_clk q_worst $&q_worst d_to_q_ps $&d2q_ps settle_ps $&settle_ps window_ps $&window_ps n_m13_d_at_d $&stack_ref_d n_m13_d_before_close $&stack_ref_close"
    destroy all

    * BISECTION, then the fine sweep around its result
    let lo = safe_ps
    let hi = unsafe_ps
    let n = 0
    let sweep_count = 2*sweep_half_ps/sweep_step_ps + 1
    let sweep_last_pass = safe_ps
    let sweep_flips = 0
    let previous_pass = 1
    while n < bisection_steps + sweep_count
      if n < bisection_steps
        let offset_ps = (lo + hi)/2
      else
        let offset_ps = floor(10*lo + 0.5)/10 - sweep_half_ps + (n - bisection_steps)*sweep_step_ps
      end
      let td_start = tc + offset_ps*1e-12 - data_ramp/2
      let td_end = td_start + data_ramp
      let sample_ps = offset_ps + window_ps
      if sample_ps < 0
        let sample_ps = 0
      end
      let hold_until_ps = after_closing*1e12
      if hold_until_ps < sample_ps + 1
        let hold_until_ps = sample_ps + 1
      end
      let tstop = tc + hold_until_ps*1e-12 + 2e-12
      alter @vd[pwl] = [ 0 $&vdd $&td_start $&vdd $&td_end 0 ]
      if from_write
        tran 0.5p $&tstop 0 $&max_step uic
      else
        tran 0.5p $&tstop 0 $&max_step
      end
      meas tran t_clk when v(clk)=$&vmid rise=1 from=$&tc_start
      meas tran t_d when v(d)=$&vmid fall=1 from=$&td_start
      let t_sample = t_clk + sample_ps*1e-12
      let t_hold = t_clk + hold_until_ps*1e-12
      meas tran q_sample find v(q) at=$&t_sample
      meas tran q_at_clk find v(q) at=$&t_clk
      meas tran q_worst max v(q) from=$&t_sample to=$&t_hold
      meas tran q_worst_clk max v(q) from=$&t_clk to=$&t_hold
      meas tran stack_d find v(xdut.n_m13_d) at=$&td_start
      meas tran stack_close find v(xdut.n_m13_d) at=$&t_before_close
      let placed_ps = (t_d - t_clk)*1e12
      let pass = 0
      if q_sample le v_near_low
        if q_worst lt vmid
          let pass = 1
        end
      end
      let pass_at_clk = 0
      if q_at_clk le v_near_low
        if q_worst_clk lt vmid
          let pass_at_clk = 1
        end
      end
      if n < bisection_steps
        if pass
          let lo = offset_ps
          let stack_last_pass = stack_close
          let stack_at_d = stack_d
          let q_last_pass = q_sample
        else
          let hi = offset_ps
        end
      else
        if pass
          let sweep_last_pass = offset_ps
        end
        if pass ne previous_pass
          let sweep_flips = sweep_flips + 1
        end
        let previous_pass = pass
        echo "sweep $&from_write $&d_slew $&c_slew $&offset_ps $&placed_ps $&sample_ps $&q_sample $&q_worst $&q_at_clk $&stack_d $&stack_close $&pass $&pass_at_clk"
      end
      destroy all
      let n = n + 1
    end
    let setup_ps = -lo
    let bracket_ps = hi - lo
    let sweep_setup_ps = -sweep_last_pass
    echo "probe result start $&from_write $&d_slew $&c_slew: last passing offset_ps $&lo setup_ps $&setup_ps bracket_ps $&bracket_ps sweep_setup_ps $&sweep_setup_ps sweep_flips $&sweep_flips"
    echo "probe n_m13_d start $&from_write $&d_slew $&c_slew: at the D edge $&stack_at_d before closing $&stack_last_pass (last passing bisection step)"
    let variant = variant + 1
  end
  let p = p + 1
end
.endc

.end
