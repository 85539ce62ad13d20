duccalmix calibration from reset, RF muted
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp
.param lo_delay=0

* Both supplies rise from zero, so the operating point is the trivial one at
* zero supply, and the macro has settled by 1 us. A full-supply operating point
* of the whole macro does not converge in ngspice at 3.6 V or at -40 C.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XCLK clk rst_n vddl clock_reset release=1300n
XLO lop lon lo_source level=0 delay={lo_delay} start=1u
XRF rfp rfn rf_source start=10u step=10u
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn clk rst_n done c5 c4 c3 c2 c1 c0 duccalmix

.control
save v(ifp) v(ifn) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vcc) i(vdl) v(vcc) v(vddl)
tran 50p 2.3u 0 50p
let vif = v(ifp) - v(ifn)

* windows hold whole LO periods, so the coherent ripple averages out
meas tran before avg vif from=1550n to=1600n
meas tran after avg vif from=2200n to=2300n
meas tran done_at when v(done)=0.6 rise=1
meas tran pcc avg i(vcc) from=2200n to=2300n
meas tran pddl avg i(vdl) from=2200n to=2300n
let offset_before_mv = before * 1e3
let offset_after_mv = after * 1e3
let cal_time_us = (done_at - 1301n) * 1e6
let power_mw = -(pcc * v(vcc)[length(v(vcc)) - 1] + pddl * v(vddl)[length(v(vddl)) - 1]) * 1e3
let magnitude = (v(c4) gt 0.6)*16 + (v(c3) gt 0.6)*8 + (v(c2) gt 0.6)*4 + (v(c1) gt 0.6)*2 + (v(c0) gt 0.6)
let signed = magnitude * (2*(v(c5) gt 0.6) - 1)
meas tran code find signed at=2.25u
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "cal_time_us = $&cal_time_us"
echo "power_mw = $&power_mw"
echo "code = $&code"
.endc
.end
