bias taps settling after a 200 ns supply ramp, loaded by the bases and tails they feed

* SUPPLIES
* Every load collector and drain ramps with VCC. The tail collectors sit where the RF pair's
* common emitter sits, about 1 V under VBRF.
VCC vcc 0 PWL(0 0 200n {vdd})
VQUAD quad_collector 0 PWL(0 0 200n {vdd-0.8})
VPAIR pair_collector 0 PWL(0 0 200n {0.7*vdd-0.85})
VLIMITER limiter_collector 0 PWL(0 0 200n {vdd-0.3})
VTAIL tail_collector 0 PWL(0 0 200n {0.5*vdd-0.9})
VSINK sink_drain 0 PWL(0 0 200n 1.2)

XDUT vcc 0 vbq vbrf vblo vbt vbn bias

* A breakpoint at the settle time, so that no value there is interpolated
VMARK mark 0 PWL(0 0 700n 0 701n 1)
RMARK mark 0 1k

* CORE TAIL ON VBT
XQT1 tail_collector vbt tail_emitter1 0 npn13G2 Nx=2
XQT2 tail_collector vbt tail_emitter2 0 npn13G2 Nx=2
XQT3 tail_collector vbt tail_emitter3 0 npn13G2 Nx=2
XQT4 tail_collector vbt tail_emitter4 0 npn13G2 Nx=2
XQT5 tail_collector vbt tail_emitter5 0 npn13G2 Nx=2
XQT6 tail_collector vbt tail_emitter6 0 npn13G2 Nx=2
XQT7 tail_collector vbt tail_emitter7 0 npn13G2 Nx=2
XQT8 tail_collector vbt tail_emitter8 0 npn13G2 Nx=2
XRET1 tail_emitter1 0 0 rppd w=2u l=1u b=0
XRET2 tail_emitter2 0 0 rppd w=2u l=1u b=0
XRET3 tail_emitter3 0 0 rppd w=2u l=1u b=0
XRET4 tail_emitter4 0 0 rppd w=2u l=1u b=0
XRET5 tail_emitter5 0 0 rppd w=2u l=1u b=0
XRET6 tail_emitter6 0 0 rppd w=2u l=1u b=0
XRET7 tail_emitter7 0 0 rppd w=2u l=1u b=0
XRET8 tail_emitter8 0 0 rppd w=2u l=1u b=0

* RF PAIR BASES ON VBRF
* Emitter currents follow a soft limit, so that no emitter is pulled below ground
* while the supply ramps.
XRBP vbrf rf_positive 0 rppd w=1u l=7.5u b=0
XRBN vbrf rf_negative 0 rppd w=1u l=7.5u b=0
XQP1 pair_collector rf_positive rf_emitter1 0 npn13G2 Nx=2
XQP2 pair_collector rf_positive rf_emitter2 0 npn13G2 Nx=2
XQP3 pair_collector rf_positive rf_emitter3 0 npn13G2 Nx=2
XQP4 pair_collector rf_positive rf_emitter4 0 npn13G2 Nx=2
XQN1 pair_collector rf_negative rf_emitter5 0 npn13G2 Nx=2
XQN2 pair_collector rf_negative rf_emitter6 0 npn13G2 Nx=2
XQN3 pair_collector rf_negative rf_emitter7 0 npn13G2 Nx=2
XQN4 pair_collector rf_negative rf_emitter8 0 npn13G2 Nx=2
BQP1 rf_emitter1 0 I = 375u*(1+tanh((v(rf_emitter1)-0.3)/0.05))/2
BQP2 rf_emitter2 0 I = 375u*(1+tanh((v(rf_emitter2)-0.3)/0.05))/2
BQP3 rf_emitter3 0 I = 375u*(1+tanh((v(rf_emitter3)-0.3)/0.05))/2
BQP4 rf_emitter4 0 I = 375u*(1+tanh((v(rf_emitter4)-0.3)/0.05))/2
BQN1 rf_emitter5 0 I = 375u*(1+tanh((v(rf_emitter5)-0.3)/0.05))/2
BQN2 rf_emitter6 0 I = 375u*(1+tanh((v(rf_emitter6)-0.3)/0.05))/2
BQN3 rf_emitter7 0 I = 375u*(1+tanh((v(rf_emitter7)-0.3)/0.05))/2
BQN4 rf_emitter8 0 I = 375u*(1+tanh((v(rf_emitter8)-0.3)/0.05))/2

* QUAD BASES ON VBQ
XRBQP vbq lo_positive 0 rppd w=1u l=7.4u b=0
XRBQN vbq lo_negative 0 rppd w=1u l=7.4u b=0
XQQ1 quad_collector lo_positive quad_emitter1 0 npn13G2 Nx=2
XQQ2 quad_collector lo_negative quad_emitter2 0 npn13G2 Nx=2
XQQ3 quad_collector lo_negative quad_emitter3 0 npn13G2 Nx=2
XQQ4 quad_collector lo_positive quad_emitter4 0 npn13G2 Nx=2
BQQ1 quad_emitter1 0 I = 750u*(1+tanh((v(quad_emitter1)-0.3)/0.05))/2
BQQ2 quad_emitter2 0 I = 750u*(1+tanh((v(quad_emitter2)-0.3)/0.05))/2
BQQ3 quad_emitter3 0 I = 750u*(1+tanh((v(quad_emitter3)-0.3)/0.05))/2
BQQ4 quad_emitter4 0 I = 750u*(1+tanh((v(quad_emitter4)-0.3)/0.05))/2

* LIMITER STAGE 1 ON VBLO
XRBIP vblo limiter_positive 0 rppd w=1u l=11u b=0
XRBIN vblo limiter_negative 0 rppd w=1u l=11u b=0
XQL1 limiter_collector limiter_positive limiter_emitter1 0 npn13G2 Nx=2
XQL2 limiter_collector limiter_negative limiter_emitter2 0 npn13G2 Nx=2
BQL1 limiter_emitter1 0 I = 500u*(1+tanh((v(limiter_emitter1)-0.3)/0.05))/2
BQL2 limiter_emitter2 0 I = 500u*(1+tanh((v(limiter_emitter2)-0.3)/0.05))/2

* NMOS TAILS AND SINKS ON VBN
* Limiter tails (600 um), comparator tail (60 um) and trim sinks (about 22 um) as one device
XNLOAD sink_drain vbn 0 0 sg13_hv_nmos w=680u l=2u ng=68 as=136p ad=136p ps=748u pd=748u

.control
save v(vbq) v(vbrf) v(vblo) v(vbt) v(vbn) i(vtail)
tran 10n 5.7u

let tail = -i(vtail)

* SETTLE TIME AGAINST 5 US LATER
meas tran vbq_settle find v(vbq) at=700n
meas tran vbq_final find v(vbq) at=5.7u
meas tran vbrf_settle find v(vbrf) at=700n
meas tran vbrf_final find v(vbrf) at=5.7u
meas tran vblo_settle find v(vblo) at=700n
meas tran vblo_final find v(vblo) at=5.7u
meas tran vbt_settle find v(vbt) at=700n
meas tran vbt_final find v(vbt) at=5.7u
meas tran vbn_settle find v(vbn) at=700n
meas tran vbn_final find v(vbn) at=5.7u
meas tran tail_settle find tail at=700n
meas tran tail_final find tail at=5.7u
let vbq_error_pct = 100*abs(vbq_settle - vbq_final)/abs(vbq_final)
let vbrf_error_pct = 100*abs(vbrf_settle - vbrf_final)/abs(vbrf_final)
let vblo_error_pct = 100*abs(vblo_settle - vblo_final)/abs(vblo_final)
let vbt_error_pct = 100*abs(vbt_settle - vbt_final)/abs(vbt_final)
let vbn_error_pct = 100*abs(vbn_settle - vbn_final)/abs(vbn_final)
let tail_error_pct = 100*abs(tail_settle - tail_final)/abs(tail_final)
let tail_ma = tail_final*1e3
echo "vbq_error_pct = $&vbq_error_pct"
echo "vbrf_error_pct = $&vbrf_error_pct"
echo "vblo_error_pct = $&vblo_error_pct"
echo "vbt_error_pct = $&vbt_error_pct"
echo "vbn_error_pct = $&vbn_error_pct"
echo "tail_error_pct = $&tail_error_pct"
echo "tail_ma = $&tail_ma"

* A tail that never started also settles, so the run ends in an error with no figure.
if tail_ma < 2
  echo "error: the tail current is under 2 mA, so the bias has not started"
  quit 1
end

* compose leaves the figure undefined when any error is missing.
compose errors values vbq_error_pct vbrf_error_pct vblo_error_pct vbt_error_pct vbn_error_pct tail_error_pct
let settle_error_pct = vecmax(errors)
echo "settle_error_pct = $&settle_error_pct"
.endc
.end
