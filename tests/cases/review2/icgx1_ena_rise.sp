* ICGx1_ASAP7_75t_R, ENA rising around the CLK rising edge, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/review2/icgx1_ena_rise.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.param clk_slew=20p
.param ena_slew=20p
.param clk_rise_mid=400p
.param clk_fall_mid=700p
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/ICGx1_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
vvdd VDD 0 {vdd}
vvss VSS 0 0
vse SE 0 0
vclk CLK 0 pwl(0 0 {clk_rise_mid-clk_slew/1.6} 0 {clk_rise_mid+clk_slew/1.6} {vdd}
+ {clk_fall_mid-clk_slew/1.6} {vdd} {clk_fall_mid+clk_slew/1.6} 0)
vena ENA 0 pwl(0 0 1p 0)
x1 VSS VDD ENA SE CLK GCLK ICGx1_ASAP7_75t_R
cload GCLK 0 1.44f

.control
* The control block cannot read .param values, so it keeps its own copies.
save v(clk) v(ena) v(gclk)
let vdd = 0.7
let vmid = vdd/2
let v10 = 0.1*vdd
let v90 = 0.9*vdd
let ena_ramp = 20e-12/0.8
let clk_rise_mid = 400e-12
let high_end = 700e-12 - 20e-12/1.6
let tstop = 800e-12

* REFERENCE, ENA RISES 300 PS BEFORE CLK RISES
let ena_start = clk_rise_mid - 300e-12 - ena_ramp/2
let ena_end = ena_start + ena_ramp
alter @vena[pwl] = [ 0 0 $&ena_start 0 $&ena_end $&vdd ]
tran 0.5p $&tstop 0 1p
meas tran gclk_max_v max v(gclk) from=0 to=$&tstop
meas tran gclk_min_v min v(gclk) from=0 to=$&tstop
meas tran gclk_end_v find v(gclk) at=$&high_end
echo "reference ena_rise_offset_ps -300 gclk_max_v $&gclk_max_v gclk_min_v $&gclk_min_v gclk_end_v $&gclk_end_v"
destroy all

* SWEEP
* Offsets are start - step*k with positive starts, so no negative literal reaches
* compose. The finer rows bracket the switching point of the row before.
compose seg_start values 60 38 37.72
compose seg_step values 2 0.1 0.005
compose seg_count values 61 21 25
echo "columns: ena_rise_offset_ps gclk_peak_v gclk_end_v shape gclk_rise_50_ps gclk_fall_50_ps"
let s = 0
while s < 3
  let k = 0
  while k < seg_count[s]
    let offset_ps = seg_step[s]*k - seg_start[s]
    let ena_start = clk_rise_mid + offset_ps*1e-12 - ena_ramp/2
    let ena_end = ena_start + ena_ramp
    alter @vena[pwl] = [ 0 0 $&ena_start 0 $&ena_end $&vdd ]
    tran 0.5p $&tstop 0 1p

    meas tran gclk_peak_v max v(gclk) from=$&clk_rise_mid to=$&high_end
    meas tran gclk_end_v find v(gclk) at=$&high_end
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
    echo "point $&offset_ps $&gclk_peak_v $&gclk_end_v $shape $rise_ps $fall_ps"

    destroy all
    let k = k + 1
  end
  let s = s + 1
end
.endc

.end
