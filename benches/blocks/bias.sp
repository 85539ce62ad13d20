bias block bench: supply ramp from zero with the tail, mirror and base-current loads

* SUPPLIES
* The block has its own VCC source so that icc_ma excludes every load.
VSUPPLY supply 0 PWL(0 0 10u {vdd})
RSUPPLY supply vcc 1
VQUAD quad_collector 0 PWL(0 0 10u {vdd-0.8})
VPAIR pair_collector 0 PWL(0 0 10u {0.705*vdd-0.85})
VLIMITER limiter_collector 0 PWL(0 0 10u {vdd-0.3})
VTAIL tail_collector 0 PWL(0 0 10u 1.6)
VMIRROR mirror_drain 0 2

XDUT vcc 0 vbq vbrf vblo vbt vbn bias

* TAIL
XT1 tail_collector vbt tail_emitter1 0 npn13G2 Nx=2
XT2 tail_collector vbt tail_emitter2 0 npn13G2 Nx=2
XT3 tail_collector vbt tail_emitter3 0 npn13G2 Nx=2
XT4 tail_collector vbt tail_emitter4 0 npn13G2 Nx=2
XT5 tail_collector vbt tail_emitter5 0 npn13G2 Nx=2
XT6 tail_collector vbt tail_emitter6 0 npn13G2 Nx=2
XT7 tail_collector vbt tail_emitter7 0 npn13G2 Nx=2
XT8 tail_collector vbt tail_emitter8 0 npn13G2 Nx=2
XRT1 tail_emitter1 0 0 rppd w=2u l=1u b=0
XRT2 tail_emitter2 0 0 rppd w=2u l=1u b=0
XRT3 tail_emitter3 0 0 rppd w=2u l=1u b=0
XRT4 tail_emitter4 0 0 rppd w=2u l=1u b=0
XRT5 tail_emitter5 0 0 rppd w=2u l=1u b=0
XRT6 tail_emitter6 0 0 rppd w=2u l=1u b=0
XRT7 tail_emitter7 0 0 rppd w=2u l=1u b=0
XRT8 tail_emitter8 0 0 rppd w=2u l=1u b=0
XCWT vbt 0 cparasitic c=100f

* VBN MIRRORS
* The wide device stands for the gate load of every sink on VBN.
XNLOAD mirror_drain vbn 0 0 sg13_hv_nmos w=700u l=2u ng=1 as=350p ad=350p ps=1400.6u pd=1400.6u
XNCOPY mirror_drain_copy vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=5p ad=5p ps=20.6u pd=20.6u
VCOPY mirror_drain mirror_drain_copy 0
XCWN vbn 0 cparasitic c=100f

* QUAD BASES FROM VBQ
* Emitter sinks follow a soft limit so that they never pull an emitter below ground
* while the supply ramps.
XRLOP vbq lo_positive 0 rppd w=2u l=15u b=0
XRLON vbq lo_negative 0 rppd w=2u l=15u b=0
XQQ1 quad_collector lo_positive quad_emitter1 0 npn13G2 Nx=2
XQQ2 quad_collector lo_negative quad_emitter2 0 npn13G2 Nx=2
XQQ3 quad_collector lo_negative quad_emitter3 0 npn13G2 Nx=2
XQQ4 quad_collector lo_positive quad_emitter4 0 npn13G2 Nx=2
BQQ1 quad_emitter1 0 I = 750u*(1+tanh((v(quad_emitter1)-0.3)/0.05))/2
BQQ2 quad_emitter2 0 I = 750u*(1+tanh((v(quad_emitter2)-0.3)/0.05))/2
BQQ3 quad_emitter3 0 I = 750u*(1+tanh((v(quad_emitter3)-0.3)/0.05))/2
BQQ4 quad_emitter4 0 I = 750u*(1+tanh((v(quad_emitter4)-0.3)/0.05))/2

* RF PAIR BASES FROM VBRF
XRRFP vbrf rf_positive 0 rppd w=2u l=15u b=0
XRRFN vbrf rf_negative 0 rppd w=2u l=15u b=0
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

* LIMITER INPUTS FROM VBLO
XRLIP vblo limiter_positive 0 rppd w=2u l=15u b=0
XRLIN vblo limiter_negative 0 rppd w=2u l=15u b=0
XQL1 limiter_collector limiter_positive limiter_emitter1 0 npn13G2 Nx=2
XQL2 limiter_collector limiter_negative limiter_emitter2 0 npn13G2 Nx=2
BQL1 limiter_emitter1 0 I = 600u*(1+tanh((v(limiter_emitter1)-0.3)/0.05))/2
BQL2 limiter_emitter2 0 I = 600u*(1+tanh((v(limiter_emitter2)-0.3)/0.05))/2

.control
save v(vcc) v(vbq) v(vbrf) v(vblo) i(vsupply) i(vtail) i(vcopy)
save v(xdut.base) v(xdut.wide_collector) v(xdut.wide_emitter) v(xdut.vbe_collector)
save v(xdut.replica_collector) v(xdut.replica_emitter)
tran 10n 20u

let last = length(time)-1
let icc_ma = -i(vsupply)[last]*1e3
let tail_ma = -i(vtail)[last]*1e3
let ibn_ua = i(vcopy)[last]*1e6
let kq = v(vbq)[last]/v(vcc)[last]
let krf = v(vbrf)[last]/v(vcc)[last]
let klo = v(vblo)[last]/v(vcc)[last]

let vce_q1 = vecmax(v(xdut.base))
let vce_q2 = vecmax(v(xdut.wide_collector)-v(xdut.wide_emitter))
let vce_qa = vecmax(v(xdut.vbe_collector))
let vce_qr = vecmax(v(xdut.replica_collector)-v(xdut.replica_emitter))
let vce_max_v = vce_q1
if vce_q2 > vce_max_v
  let vce_max_v = vce_q2
end
if vce_qa > vce_max_v
  let vce_max_v = vce_qa
end
if vce_qr > vce_max_v
  let vce_max_v = vce_qr
end

print icc_ma tail_ma ibn_ua kq krf klo vce_max_v
.endc

.end
