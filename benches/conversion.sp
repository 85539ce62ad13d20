duccalmix conversion gain after calibration
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp

* Both supplies rise from zero, so the operating point is the trivial one at
* zero supply, and the macro has settled by 1 us. A full-supply operating point
* of the whole macro does not converge in ngspice at 3.6 V or at -40 C.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XCLK clk rst_n vddl clock_reset release=1300n
XLO lop lon lo_source level=0 start=1u
XRF rfp rfn rf_source start=2200n step=150n period=1 small=-30 large=-10
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn clk rst_n done c5 c4 c3 c2 c1 c0 duccalmix

* The search has finished by 2.15 us, so the tone meets the trimmed macro with
* the auto-zero switch open and the strobe stopped, as in use.
.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20p 2.5u 0 40p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let magnitude = (v(c4) gt 0.6)*16 + (v(c3) gt 0.6)*8 + (v(c2) gt 0.6)*4 + (v(c1) gt 0.6)*2 + (v(c0) gt 0.6)
let signed = magnitude * (2*(v(c5) gt 0.6) - 1)
meas tran code find signed at=2.2u
meas tran done_at when v(done)=0.6 rise=1
wrdata conversion.dat vif vrf
.endc
.end
