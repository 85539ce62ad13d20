duccalmix start-up on a slow supply ramp and from the zero-current state, LO off
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp

* Three macros in one run, each with its own supplies. The register runs in Icarus,
* which serves one instance a run, so the two later ones are the analog top alone,
* held at code 0 with the strobe stopped.

* SLOW RAMP
* Both supplies rise from zero together over 10 us. Reset stays asserted and the
* clock is stopped, so only the analog blocks draw current.
VCC1 vcc1 0 PWL(0 0 10u {vdd})
VDL1 vddl1 0 PWL(0 0 10u {vddl})
XLO1 lop1 lon1 lo_source level=-200
XRF1 rfp1 rfn1 rf_source
XLOAD1 ifp1 ifn1 if_load
X1 vcc1 vddl1 0 rfp1 rfn1 lop1 lon1 ifp1 ifn1 0 0 done1 c51 c41 c31 c21 c11 c01 duccalmix

* ZERO-CURRENT STATE
* The run uses uic, so every node starts at zero, the core's as well. Both supplies
* then step up in 10 ns, and the gate capacitance of the PMOS mirrors holds their gates
* at VCC, so the core is still at zero current once the supplies are up
* (zero_state_step_tail_ua). ngspice finds no first timepoint with the supplies
* already up at t = 0, because every capacitor then starts discharged.
VCC2 vcc2 0 PWL(0 0 10n {vdd})
VDL2 vddl2 0 PWL(0 0 10n {vddl})
XLO2 lop2 lon2 lo_source level=-200
XRF2 rfp2 rfn2 rf_source
XLOAD2 ifp2 ifn2 if_load
XCODE2 c52 c42 c32 c22 c12 c02 half2 az2 strobe2 vddl2 0 code_sequence first=1 second=2
X2 vcc2 vddl2 0 rfp2 rfn2 lop2 lon2 ifp2 ifn2 strobe2 az2 c52 c42 c32 c22 c12 c02 half2 dec2
+ duccalmix_analog
.ic v(x2.xbias.ptat_gate)=0 v(x2.xbias.ctat_gate)=0 v(x2.xbias.base)=0
+ v(x2.xbias.wide_emitter)=0 v(x2.xbias.follower_gate)=0 v(x2.xbias.vbe_node)=0

* ZERO-CURRENT STATE WITH LEAKAGE
* 1 Mohm from the core's base node to ground. The kick must hold until the core
* has started, or the core settles half-started.
VCC3 vcc3 0 PWL(0 0 10n {vdd})
VDL3 vddl3 0 PWL(0 0 10n {vddl})
XLO3 lop3 lon3 lo_source level=-200
XRF3 rfp3 rfn3 rf_source
XLOAD3 ifp3 ifn3 if_load
XCODE3 c53 c43 c33 c23 c13 c03 half3 az3 strobe3 vddl3 0 code_sequence first=1 second=2
X3 vcc3 vddl3 0 rfp3 rfn3 lop3 lon3 ifp3 ifn3 strobe3 az3 c53 c43 c33 c23 c13 c03 half3 dec3
+ duccalmix_analog
RLEAK x3.xbias.base 0 1meg
.ic v(x3.xbias.ptat_gate)=0 v(x3.xbias.ctat_gate)=0 v(x3.xbias.base)=0
+ v(x3.xbias.wide_emitter)=0 v(x3.xbias.follower_gate)=0 v(x3.xbias.vbe_node)=0

.control
* Tail current: collector currents of the eight tail HBTs of the RF pair. A device
* that is missing leaves its vector undefined, and the run fails.
save i(vcc1) v(vcc1) v(x1.xa.vbt) v(x1.xa.vbn) v(x1.xa.vbq) v(x1.xa.vbrf) v(x1.xa.vblo)
save @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
save @q.x2.xcore.xrf_xqt1.qnpn13g2[ic] @q.x2.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x2.xcore.xrf_xqt3.qnpn13g2[ic] @q.x2.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x2.xcore.xrf_xqt5.qnpn13g2[ic] @q.x2.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x2.xcore.xrf_xqt7.qnpn13g2[ic] @q.x2.xcore.xrf_xqt8.qnpn13g2[ic]
save @q.x3.xcore.xrf_xqt1.qnpn13g2[ic] @q.x3.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x3.xcore.xrf_xqt3.qnpn13g2[ic] @q.x3.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x3.xcore.xrf_xqt5.qnpn13g2[ic] @q.x3.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x3.xcore.xrf_xqt7.qnpn13g2[ic] @q.x3.xcore.xrf_xqt8.qnpn13g2[ic]
* A 5 ns cap, because the self-heating tail HBTs stalled the ramp ('timestep too small')
* at 125 C with 50 ns, and with 10 ns once the limiter and the comparator were drawn.
tran 10n 12u 0 5n uic

let tail1 = @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
let tail2 = @q.x2.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x2.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x2.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x2.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x2.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x2.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x2.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x2.xcore.xrf_xqt8.qnpn13g2[ic]
let tail3 = @q.x3.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x3.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x3.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x3.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x3.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x3.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x3.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x3.xcore.xrf_xqt8.qnpn13g2[ic]

meas tran icc avg i(vcc1) from=11.5u to=12u
meas tran tail avg tail1 from=11.5u to=12u
meas tran zero_state_tail avg tail2 from=11.5u to=12u
meas tran leakage_tail avg tail3 from=11.5u to=12u
meas tran vbt_v find v(x1.xa.vbt) at=12u
meas tran vbn_v find v(x1.xa.vbn) at=12u
meas tran vbq find v(x1.xa.vbq) at=12u
meas tran vbrf find v(x1.xa.vbrf) at=12u
meas tran vblo find v(x1.xa.vblo) at=12u
meas tran supply find v(vcc1) at=12u
meas tran zero_state_step_tail find tail2 at=20n
meas tran leakage_step_tail find tail3 at=20n
let icc_ma = -icc * 1e3
let tail_ma = tail * 1e3
let zero_state_tail_ma = zero_state_tail * 1e3
let leakage_tail_ma = leakage_tail * 1e3
let kq = vbq / supply
let krf = vbrf / supply
let klo = vblo / supply
echo "icc_ma = $&icc_ma"
echo "tail_ma = $&tail_ma"
echo "zero_state_tail_ma = $&zero_state_tail_ma"
echo "leakage_tail_ma = $&leakage_tail_ma"
let zero_state_step_tail_ua = zero_state_step_tail * 1e6
let leakage_step_tail_ua = leakage_step_tail * 1e6
echo "zero_state_step_tail_ua = $&zero_state_step_tail_ua"
echo "leakage_step_tail_ua = $&leakage_step_tail_ua"
echo "kq = $&kq"
echo "krf = $&krf"
echo "klo = $&klo"
.endc
.end
