* DFFHQNx3_ASAP7_75t_R D falling against CLK rising, setup by the window test, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/second_sim/dffhqnx3_d_fall_setup.sp
* Each point starts from power-up, not .ic: CLK pulses once with D high, which stores QN low,
* and D stays high until its edge. The reference run places D far before CLK; each step run
* passes when QN is within 10 % of vdd of the high rail at 1.1 reference settle times after CLK 50 %.
* Every point is swept twice, with ngspice's own step control and with a 2 ps step limit.

.param vdd=0.7
.param load=1.44f
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/DFFHQNx3_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
* VDD ramps up from 0 V, so the run starts with every node at 0 V (uic).
vvdd VDD 0 pwl(0 0 20p {vdd})
vvss VSS 0 0
vclk CLK 0 pwl(0 0 1p 0)
vd D 0 pwl(0 {vdd} 1p {vdd})
x1 VSS VDD CLK D QN DFFHQNx3_ASAP7_75t_R
cload QN 0 {load}

.control
* The control block cannot read .param values, so it keeps its own copies.
save v(clk) v(d) v(qn)
let vdd = 0.7
let vmid = vdd/2
let v_near_high = 0.9*vdd

* points as (D slew, CLK slew) in ps, index_1 and index_2 order; the last entry is unused
compose data_slew_ps values 160 0
compose clock_slew_ps values 20 0
* step control: 0 is ngspice's own, otherwise the step limit in ps
compose max_step_ps values 0 2 0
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
let c2q_ps = 0
let settle_ps = 0
let window_ps = 0
let points = 0

echo "columns: d_slew_ps clk_slew_ps max_step_ps offset_ps qn_at_window_v t_qn_near_high_ps pass"
let p = 0
while p < length(data_slew_ps) - 1
  let s = 0
  while s < length(max_step_ps) - 1
    let data_ramp = data_slew_ps[p]*1e-12/0.8
    let clock_ramp = clock_slew_ps[p]*1e-12/0.8
    let step_limit = max_step_ps[s]*1e-12
    let tc = 700e-12 + data_ramp + clock_ramp/2
    let tc_start = tc - clock_ramp/2
    let tc_end = tc + clock_ramp/2
    let d_slew = data_slew_ps[p]
    let c_slew = clock_slew_ps[p]
    let limit_ps = max_step_ps[s]
    alter @vclk[pwl] = [ 0 0 $&w1 0 $&w2 $&vdd $&w3 $&vdd $&w4 0 $&tc_start 0 $&tc_end $&vdd ]

    * REFERENCE RUN, D ends 200 ps before CLK starts to rise
    let td_start = tc_start - 200e-12 - data_ramp
    let td_end = td_start + data_ramp
    let tstop = tc + 300e-12 + clock_ramp
    alter @vd[pwl] = [ 0 $&vdd $&td_start $&vdd $&td_end 0 ]
    if step_limit > 0
      tran 0.5p $&tstop 0 $&step_limit uic
    else
      tran 0.5p $&tstop uic
    end
    meas tran t_clk when v(clk)=$&vmid rise=1 from=$&tc_start
    meas tran t_qn_50 when v(qn)=$&vmid rise=1 from=$&tc_start
    meas tran t_qn_near when v(qn)=$&v_near_high rise=1 from=$&tc_start
    meas tran qn_before find v(qn) at=$&tc_start
    let points = length(time)
    let c2q_ps = (t_qn_50 - t_clk)*1e12
    let settle_ps = (t_qn_near - t_clk)*1e12
    let window = 1.1*(t_qn_near - t_clk)
    let window_ps = window*1e12
    echo "reference $&d_slew $&c_slew step $&limit_ps: qn_before $&qn_before clk_to_qn_ps $&c2q_ps settle_ps $&settle_ps window_ps $&window_ps time_points $&points"
    destroy all

    * BISECTION, then the fine sweep from the safe end outwards
    let lo = safe_ps
    let hi = unsafe_ps
    let n = 0
    let sweep_count = 2*sweep_half_ps/sweep_step_ps + 1
    while n < bisection_steps + sweep_count
      if n < bisection_steps
        let offset_ps = (lo + hi)/2
      else
        let offset_ps = floor(10*lo + 0.5)/10 - sweep_half_ps + (n - bisection_steps)*sweep_step_ps
      end
      let td_start = tc + offset_ps*1e-12 - data_ramp/2
      let td_end = td_start + data_ramp
      let tstop = tc + window + 20e-12
      let t_last = tstop - 1e-12
      alter @vd[pwl] = [ 0 $&vdd $&td_start $&vdd $&td_end 0 ]
      if step_limit > 0
        tran 0.5p $&tstop 0 $&step_limit uic
      else
        tran 0.5p $&tstop uic
      end
      meas tran t_clk when v(clk)=$&vmid rise=1 from=$&tc_start
      meas tran t_d when v(d)=$&vmid fall=1 from=$&td_start
      let t_window = t_clk + window
      meas tran qn_window find v(qn) at=$&t_window
      meas tran qn_last find v(qn) at=$&t_last
      let placed_ps = (t_d - t_clk)*1e12
      * time to the near-high level only where QN gets there before the run ends
      let t_near_ps = -1
      if qn_last ge v_near_high
        meas tran t_qn_near when v(qn)=$&v_near_high rise=1 from=$&tc_start
        let t_near_ps = (t_qn_near - t_clk)*1e12
      end
      let pass = 0
      if qn_window ge v_near_high
        let pass = 1
      end
      if n < bisection_steps
        if pass
          let lo = offset_ps
        else
          let hi = offset_ps
        end
      else
        echo "sweep $&d_slew $&c_slew $&limit_ps $&placed_ps $&qn_window $&t_near_ps $&pass"
      end
      destroy all
      let n = n + 1
    end
    let setup_ps = -lo
    let bracket_ps = hi - lo
    echo "result $&d_slew $&c_slew step $&limit_ps: last passing offset_ps $&lo setup_ps $&setup_ps bracket_ps $&bracket_ps"
    let s = s + 1
  end
  let p = p + 1
end
.endc

.end
