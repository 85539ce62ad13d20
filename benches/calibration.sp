duccalmix calibration from reset, RF muted
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp
.param lo_delay=0

* SUPPLIES AND RESET
* The run starts from the macro's own operating point with both supplies up, which
* ngspice finds by gmin stepping. Reset is held from the start and released on the
* second clock edge, so the supply current can be read twice before it. The LO starts
* 100 ns before auto-zero ends, which is all the IF nodes and the comparator poles
* need to settle with the quad switching.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XCLK clk rst_n vddl clock_reset release=100n
XLO lop lon lo_source level=0 delay={lo_delay} start=250n
XRF rfp rfn rf_source start=10u step=10u
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn clk rst_n done c5 c4 c3 c2 c1 c0 duccalmix

* The 50 ps cap holds the whole run. A 1 ns cap with a breakpoint at the LO start
* stalled ('timestep too small') in the limiter at tt, and breakpoints every 50 ps
* from the LO start, through the step pacer, took longer than the cap alone.
* rshunt lets KLU find the operating point on every draw; here it is 10 Gohm, because at 1 Tohm
* the tt draw 6 stopped at 826 ns (design notes, "Operating point on two new mismatch draws").
.options klu rshunt=1e10

.control
save v(ifp) v(ifn) v(rst_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vcc) i(vdl) v(vcc) v(vddl)
save v(x1.xa.xcmp.latp) v(x1.xa.xcmp.latn)
save @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
tran 50p 1.05u 0 50p
let vif = v(ifp) - v(ifn)

* OPERATING POINT
* A zero-current or half-started reference would still trim to near zero, and a
* fallback operating point drifts, so the tail and supply currents are read at the
* first timepoint and again just before reset is released.
let tail = @q.x1.xa.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x1.xa.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x1.xa.xcore.xrf_xqt8.qnpn13g2[ic]
let first_tail_ma = tail[0] * 1e3
let first_icc_ma = -i(vcc)[0] * 1e3
meas tran icc_reset find i(vcc) at=95n
let icc_drift_pct = (-icc_reset * 1e3 - first_icc_ma) / first_icc_ma * 100

* MEASURE
* AZ falls at 350 ns and the first trial code lands at 450 ns, so the offset before
* trim is taken in between, once the IF pins have recovered from the auto-zero load.
* Windows hold whole LO periods, so the coherent ripple averages out.
meas tran before avg vif from=390n to=440n
meas tran after avg vif from=1000n to=1050n
meas tran release_at when v(rst_n)=0.6 rise=1
meas tran done_at when v(done)=0.6 rise=1
meas tran pcc avg i(vcc) from=1000n to=1050n
meas tran pddl avg i(vdl) from=1000n to=1050n

* The latch gates must have reached the reference by the end of auto-zero, or the
* difference left on them shifts every decision.
let latch_gates = v(x1.xa.xcmp.latp) - v(x1.xa.xcmp.latn)
meas tran az_residual find latch_gates at=349n
let offset_before_mv = before * 1e3
let offset_after_mv = after * 1e3
let az_residual_mv = az_residual * 1e3
let cal_time_us = (done_at - release_at) * 1e6
let power_mw = -(pcc * v(vcc)[length(v(vcc)) - 1] + pddl * v(vddl)[length(v(vddl)) - 1]) * 1e3
let magnitude = (v(c4) gt 0.6)*16 + (v(c3) gt 0.6)*8 + (v(c2) gt 0.6)*4 + (v(c1) gt 0.6)*2 + (v(c0) gt 0.6)
let signed = magnitude * (2*(v(c5) gt 0.6) - 1)
meas tran code find signed at=1.04u

* The datasheet's calibration waveform
wrdata calibration.dat vif signed
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "cal_time_us = $&cal_time_us"
echo "power_mw = $&power_mw"
echo "code = $&code"
echo "az_residual_mv = $&az_residual_mv"
echo "first_tail_ma = $&first_tail_ma"
echo "first_icc_ma = $&first_icc_ma"
echo "icc_drift_pct = $&icc_drift_pct"
.endc
.end
