* SDFHx2_ASAP7_75t_R, stored state from .ic holds with CLK low, then one CLK edge captures D, TT 0.70 V 25 C
* Run from the project root after make probe-env: ngspice -b tests/cases/sdfhx2/ic_hold.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.temp 25
.option klu

.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/SDFHx2_ASAP7_75t_R.sp"

* SUPPLIES AND STIMULUS
* D high, SE and SI low, so the master holds the mux value 1 while the slave holds QN high.
* A wrong storage node would let QN fall before the edge at 300 ps.
vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 pwl(0 0 300p 0 325p 0.7)
vse SE 0 0
vd D 0 {vdd}
vsi SI 0 0
xdut VSS VDD CLK SE D SI QN SDFHx2_ASAP7_75t_R
cload QN 0 1.44f

* master n_m6_d = !(SE ? SI : D), n_m9_d = SE ? SI : D; slave n_m10_d = !QN, n_m13_d = QN
.ic v(xdut.n_m6_d)=0 v(xdut.n_m9_d)=0.7 v(xdut.n_m10_d)=0 v(xdut.n_m13_d)=0.7

.control
save v(clk) v(qn) v(xdut.n_m6_d) v(xdut.n_m9_d) v(xdut.n_m10_d) v(xdut.n_m13_d)
tran 0.5p 500p

* HOLD WITH CLK LOW
meas tran qn_start find v(qn) at=1p
meas tran qn_low_min min v(qn) from=0 to=300p
meas tran master_at_edge find v(xdut.n_m9_d) at=300p
meas tran slave_at_edge find v(xdut.n_m13_d) at=300p
echo "probe hold qn_start $&qn_start qn_min_before_edge $&qn_low_min master_n_m9_d $&master_at_edge slave_n_m13_d $&slave_at_edge"

* CAPTURE ON THE FIRST EDGE
meas tran t_clk_50 when v(clk)=0.35 rise=1
meas tran t_qn_50 when v(qn)=0.35 fall=1
meas tran qn_end find v(qn) at=500p
let clk_to_qn_ps = (t_qn_50 - t_clk_50)*1e12
echo "probe capture clk_to_qn_fall_ps $&clk_to_qn_ps qn_end $&qn_end"
.endc

.end
