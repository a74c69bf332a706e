* DFFHQNx1_ASAP7_75t_R operating point with CLK and D low, TT 0.70 V, by solver and initial-state method
* Run from the project root after make probe-env: ngspice -b tests/cases/retry/dffhqnx1_op_solver.sp
* make probe-env prepares the netlists, links the kit's models from PDK_ROOT to build/models
* and writes the .spiceinit that loads the BSIM-CMG OSDI model before ngspice reads the deck.

.param vdd=0.7
.temp 25
.include "build/models/ngspice/7nm_TT.pm"
.include "build/netlists/DFFHQNx1_ASAP7_75t_R.sp"

vvdd VDD 0 {vdd}
vvss VSS 0 0
vclk CLK 0 0
vd D 0 0
xdut VSS VDD CLK D QN DFFHQNx1_ASAP7_75t_R
cload QN 0 1f

* storage nodes as the delay deck sets them, used by tran without uic only
.ic v(xdut.n_m3_d)=0.7 v(xdut.n_m6_d)=0 v(xdut.n_m7_d)=0 v(xdut.n_m10_d)=0.7

.control
set num_threads=1

* An empty value after qn means ngspice found no solution and made no vector.
* SPARSE 1.3, THE DEFAULT SOLVER
op
echo "probe sparse op temp 25 qn $&v(qn)"
destroy all
option temp=25.001
op
echo "probe sparse op temp 25.001 qn $&v(qn)"
destroy all
option temp=25
tran 0.5p 2p
meas tran qn_end find v(qn) at=2p
echo "probe sparse tran .ic temp 25 qn $&qn_end"
destroy all
tran 0.5p 2p uic
meas tran qn_end find v(qn) at=2p
echo "probe sparse tran uic temp 25 qn $&qn_end"
destroy all

* KLU, AS IN THE PRODUCT DECKS
option klu
op
echo "probe klu op temp 25 qn $&v(qn)"
destroy all
option temp=25.001
op
echo "probe klu op temp 25.001 qn $&v(qn)"
destroy all
option temp=25
tran 0.5p 2p
meas tran qn_end find v(qn) at=2p
echo "probe klu tran .ic temp 25 qn $&qn_end"
destroy all
tran 0.5p 2p uic
meas tran qn_end find v(qn) at=2p
echo "probe klu tran uic temp 25 qn $&qn_end"
.endc

.end
