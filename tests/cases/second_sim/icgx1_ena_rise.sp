* ICGx1_ASAP7_75t_R, ENA rising around the CLK rising edge, from a write cycle and from the operating point, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/second_sim/icgx1_ena_rise.sp
* The stimulus and the GCLK levels are those of tests/cases/review2/icgx1_ena_rise.sp. Every sweep runs
* twice. The write start begins at power-up (uic) with one CLK pulse (50 % at 112.5 ps and 212.5 ps)
* while ENA is low and SE is tied low, and the review stimulus follows 400 ps later. The operating-point
* start is the review deck itself. A row passes when GCLK is within 10 % of vdd of its high rail 1.1
* reference settle times after the CLK 50 % crossing (the settle time runs from there to GCLK 90 % in
* the reference run of the same start) and stays above 50 % from then until the CLK fall ramp begins.
* Each line starting "probe" is a result.

.param vdd=0.7
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/ICGx1_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
vvdd VDD 0 {vdd}
vvss VSS 0 0
vse SE 0 0
vclk CLK 0 pwl(0 0 1p 0)
vena ENA 0 pwl(0 0 1p 0)
xdut VSS VDD ENA SE CLK GCLK ICGx1_ASAP7_75t_R
cload GCLK 0 1.44f

.control
* The control block cannot read .param values, so it keeps its own copies.
save v(clk) v(ena) v(gclk) v(xdut.n_m17_d)
let vdd = 0.7
let vmid = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let ramp = 20e-12/0.8

* start: 1 is the write cycle from power-up, 0 the operating point; the last entry is unused
compose write_start values 1 0 0
* write pulse, CLK 50 % at 112.5 ps and 212.5 ps
let w1 = 100e-12
let w2 = w1 + ramp
let w3 = 200e-12
let w4 = w3 + ramp

* Each row after the first starts at the last passing offset of the row before and spans one
* step of it. Offsets are ENA 50 % less CLK 50 %, in ps.
compose row_step values 2 0.1 0.005 0.001
compose row_count values 61 21 21 6

* A vector set after a tran lands in that run's plot, which destroy all removes, unless it
* already exists here in the constants.
let row_first = 0
let last_pass = 0
let first_fail = 0
let fail_seen = 0
let flips = 0
let previous_pass = 0
let bracketed = 1
let low_after = 0
let step_ps = 0
let window = 0

let variant = 0
while variant < length(write_start) - 1
  let from_write = write_start[variant]
  let t0 = 400e-12*from_write
  let clk_rise_mid = t0 + 400e-12
  let tc_start = clk_rise_mid - ramp/2
  let tc_end = clk_rise_mid + ramp/2
  let high_end = t0 + 700e-12 - ramp/2
  let tf_end = t0 + 700e-12 + ramp/2
  let t_before_clk = tc_start - 1e-12
  let tstop = t0 + 800e-12
  if from_write
    alter @vclk[pwl] = [ 0 0 $&w1 0 $&w2 $&vdd $&w3 $&vdd $&w4 0 $&tc_start 0 $&tc_end $&vdd $&high_end $&vdd $&tf_end 0 ]
  else
    alter @vclk[pwl] = [ 0 0 $&tc_start 0 $&tc_end $&vdd $&high_end $&vdd $&tf_end 0 ]
  end

  * REFERENCE, ENA RISES 300 PS BEFORE CLK RISES
  let ena_start = clk_rise_mid - 300e-12 - ramp/2
  let ena_end = ena_start + ramp
  alter @vena[pwl] = [ 0 0 $&ena_start 0 $&ena_end $&vdd ]
  if from_write
    tran 0.5p $&tstop 0 1p uic
  else
    tran 0.5p $&tstop 0 1p
  end
  meas tran gclk_max_v max v(gclk) from=$&t0 to=$&tstop
  meas tran gclk_min_v min v(gclk) from=$&t0 to=$&tstop
  meas tran gclk_end_v find v(gclk) at=$&high_end
  meas tran n_m17_d_at_ena_v find v(xdut.n_m17_d) at=$&ena_start
  meas tran n_m17_d_before_clk_v find v(xdut.n_m17_d) at=$&t_before_clk
  meas tran t_ref_90 when v(gclk)=$&v90 rise=1 from=$&clk_rise_mid
  let settle_ps = (t_ref_90 - clk_rise_mid)*1e12
  let window = 1.1*(t_ref_90 - clk_rise_mid)
  let window_ps = window*1e12
  echo "probe reference start $&from_write ena_rise_offset_ps -300 gclk_max_v $&gclk_max_v gclk_min_v $&gclk_min_v gclk_end_v $&gclk_end_v n_m17_d_at_ena_v $&n_m17_d_at_ena_v n_m17_d_before_clk_v $&n_m17_d_before_clk_v settle_ps $&settle_ps window_ps $&window_ps"
  destroy all

  * SWEEP
  echo "columns: row start ena_rise_offset_ps gclk_before_v gclk_peak_v gclk_window_v gclk_low_after_v gclk_end_v shape gclk_rise_50_ps gclk_fall_50_ps n_m17_d_before_clk_v pass"
  let row_first = -60
  let s = 0
  while s < length(row_step)
    let k = 0
    let fail_seen = 0
    let flips = 0
    let previous_pass = 1
    let last_pass = row_first - row_step[s]
    let first_fail = 0
    while k < row_count[s]
      let offset_ps = floor((row_first + row_step[s]*k)*1e4 + 0.5)/1e4
      let ena_start = clk_rise_mid + offset_ps*1e-12 - ramp/2
      let ena_end = ena_start + ramp
      alter @vena[pwl] = [ 0 0 $&ena_start 0 $&ena_end $&vdd ]
      if from_write
        tran 0.5p $&tstop 0 1p uic
      else
        tran 0.5p $&tstop 0 1p
      end
      let tend = time[length(time)-1]
      if tend lt high_end
        echo "probe short run start $&from_write offset $&offset_ps ends at $&tend"
      end

      meas tran gclk_before_v find v(gclk) at=$&tc_start
      meas tran gclk_peak_v max v(gclk) from=$&clk_rise_mid to=$&high_end
      meas tran gclk_end_v find v(gclk) at=$&high_end
      meas tran n_m17_d_before_clk_v find v(xdut.n_m17_d) at=$&t_before_clk
      let t_window = clk_rise_mid + window
      meas tran gclk_window_v find v(gclk) at=$&t_window
      set shape = low
      if gclk_peak_v gt v10
        set shape = runt
      end
      if gclk_peak_v ge v90
        set shape = pulse
      end
      if gclk_end_v gt v10
        set shape = partial_end
      end
      if gclk_end_v ge v90
        set shape = high
      end

      * pulse test: within 10 % of vdd of the rail at the window's end, then above 50 % until the
      * CLK fall ramp
      let pass = 0
      let low_after = gclk_end_v
      if gclk_window_v ge v90
        meas tran gclk_low_after_v min v(gclk) from=$&t_window to=$&high_end
        let low_after = gclk_low_after_v
        if low_after gt vmid
          let pass = 1
        end
      end

      * GCLK 50 % crossings, relative to the CLK 50 % point
      set rise_ps = none
      set fall_ps = none
      if gclk_peak_v gt vmid
        meas tran t_rise when v(gclk)=$&vmid rise=1 from=$&clk_rise_mid
        let rise = (t_rise - clk_rise_mid)*1e12
        set rise_ps = "$&rise"
        if gclk_end_v lt vmid
          meas tran t_fall when v(gclk)=$&vmid fall=1 from=$&t_rise
          let fall = (t_fall - clk_rise_mid)*1e12
          set fall_ps = "$&fall"
        end
      end
      echo "row $&s $&from_write $&offset_ps $&gclk_before_v $&gclk_peak_v $&gclk_window_v $&low_after $&gclk_end_v $shape $rise_ps $fall_ps $&n_m17_d_before_clk_v $&pass"

      if pass ne previous_pass
        let flips = flips + 1
      end
      let previous_pass = pass
      if fail_seen eq 0
        if pass
          let last_pass = offset_ps
        else
          let first_fail = offset_ps
          let fail_seen = 1
        end
      end
      destroy all
      let k = k + 1
    end

    * the next row needs a passing offset followed by a failing one
    let bracketed = 1
    if fail_seen eq 0
      let bracketed = 0
    end
    if last_pass lt row_first
      let bracketed = 0
    end
    let step_ps = row_step[s]
    if bracketed
      echo "probe row $&s start $&from_write step_ps $&step_ps: last passing offset_ps $&last_pass first failing offset_ps $&first_fail flips $&flips"
      let row_first = last_pass
      let s = s + 1
    else
      echo "probe row $&s start $&from_write step_ps $&step_ps: no passing offset followed by a failing one, sweep stopped"
      let s = length(row_step)
    end
  end
  if bracketed
    let setup_pass_ps = -last_pass
    let setup_fail_ps = -first_fail
    echo "probe result start $&from_write: setup passes at $&setup_pass_ps ps and fails at $&setup_fail_ps ps"
  end
  let variant = variant + 1
end
.endc

.end
