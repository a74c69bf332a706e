* SDFHx2_ASAP7_75t_R, SE switches the mux between SI and D (D high, SI low), QN falls then rises, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/sdfhx2/se_mux.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/SDFHx2_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
* 20 ps slews (25 ps ramps). SE falls before the first edge, so the mux passes D (high) and QN
* falls. SE rises before the second edge, so the mux passes SI (low) and QN rises.
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 pwl(0 0 150p 0 175p 0.7 400p 0.7 425p 0 600p 0 625p 0.7)
vse SE 0 pwl(0 0.7 50p 0.7 75p 0 450p 0 475p 0.7)
vd D 0 {vdd}
vsi SI 0 0
xdut VSS VDD CLK SE D SI QN SDFHx2_ASAP7_75t_R
cload QN 0 1.44f

* SE high (mux passes SI, low), QN high
.ic v(xdut.n_m6_d)=0.7 v(xdut.n_m9_d)=0 v(xdut.n_m10_d)=0 v(xdut.n_m13_d)=0.7

.control
save v(clk) v(se) v(qn)
tran 0.5p 850p

meas tran t_clk_1 when v(clk)=0.35 rise=1
meas tran t_qn_fall when v(qn)=0.35 fall=1
meas tran qn_1 find v(qn) at=400p
meas tran t_clk_2 when v(clk)=0.35 rise=2
meas tran t_qn_rise when v(qn)=0.35 rise=1
meas tran qn_2 find v(qn) at=850p
let fall_ps = (t_qn_fall - t_clk_1)*1e12
let rise_ps = (t_qn_rise - t_clk_2)*1e12
echo "probe se_mux qn_fall_ps $&fall_ps qn_at_400p $&qn_1 qn_rise_ps $&rise_ps qn_at_850p $&qn_2"
.endc

.end
