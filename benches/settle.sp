duccalmix bias settling after a 200 ns supply ramp, LO off, RF source connected
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp

* The supplies ramp as in the macro benches. Reset stays asserted and the clock is
* stopped, so nothing switches and the step is left to ngspice up to 100 ns.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XLO lop lon lo_source level=-200
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn 0 0 done c5 c4 c3 c2 c1 c0 duccalmix

* A breakpoint at the settle time, so that no value there is interpolated
VMARK mark 0 PWL(0 0 700n 0 701n 1)
RMARK mark 0 1k

* One run of the first clean-clone CI with the drawn blocks stopped 35 ns into the ramp
* ('timestep too small' on a bias HBT); a tighter reltol costs little in this short run.
.options reltol=1e-4

.control
* Tail current: collector currents of the eight tail HBTs of the RF pair
save v(x1.xa.vbq) v(x1.xa.vbrf) v(x1.xa.vblo) v(x1.xa.vbt) v(x1.xa.vbn)
save @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
tran 100n 5.7u

let tail = @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
let vbq = v(x1.xa.vbq)
let vbrf = v(x1.xa.vbrf)
let vblo = v(x1.xa.vblo)
let vbt = v(x1.xa.vbt)
let vbn = v(x1.xa.vbn)

* SETTLE TIME AGAINST 5 US LATER
* 0.5 us after the supplies are up
meas tran vbq_settle find vbq at=700n
meas tran vbq_final find vbq at=5.7u
meas tran vbrf_settle find vbrf at=700n
meas tran vbrf_final find vbrf at=5.7u
meas tran vblo_settle find vblo at=700n
meas tran vblo_final find vblo at=5.7u
meas tran vbt_settle find vbt at=700n
meas tran vbt_final find vbt at=5.7u
meas tran vbn_settle find vbn at=700n
meas tran vbn_final find vbn at=5.7u
meas tran tail_settle find tail at=700n
meas tran tail_final find tail at=5.7u
let vbq_error_pct = 100*abs(vbq_settle - vbq_final)/abs(vbq_final)
let vbrf_error_pct = 100*abs(vbrf_settle - vbrf_final)/abs(vbrf_final)
let vblo_error_pct = 100*abs(vblo_settle - vblo_final)/abs(vblo_final)
let vbt_error_pct = 100*abs(vbt_settle - vbt_final)/abs(vbt_final)
let vbn_error_pct = 100*abs(vbn_settle - vbn_final)/abs(vbn_final)
let tail_error_pct = 100*abs(tail_settle - tail_final)/abs(tail_final)
let tail_ma = tail_final*1e3

* compose leaves the figure undefined when any error is missing, where a vector filled
* element by element kept its initial 0 to 5 and printed 5.
compose errors values vbq_error_pct vbrf_error_pct vblo_error_pct vbt_error_pct vbn_error_pct tail_error_pct
let settle_error_pct = vecmax(errors)
echo "vbq_error_pct = $&vbq_error_pct"
echo "vbrf_error_pct = $&vbrf_error_pct"
echo "vblo_error_pct = $&vblo_error_pct"
echo "vbt_error_pct = $&vbt_error_pct"
echo "vbn_error_pct = $&vbn_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "tail_ma = $&tail_ma"
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
