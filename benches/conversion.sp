duccalmix conversion gain after calibration
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp

VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XCLK clk rst_n vddl clock_reset release=300n
XLO lop lon lo_source level=0
XRF rfp rfn rf_source start=1200n step=300n period=1 small=-30 large=-10
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn clk rst_n done c5 c4 c3 c2 c1 c0 duccalmix

* The search has finished by 1.15 us, so the tone meets the trimmed macro with
* the auto-zero switch open and the strobe stopped, as in use.
.control
save v(ifp) v(ifn) v(rfp) v(rfn) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
tran 20p 1.8u 0 20p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
let magnitude = (v(c4) gt 0.6)*16 + (v(c3) gt 0.6)*8 + (v(c2) gt 0.6)*4 + (v(c1) gt 0.6)*2 + (v(c0) gt 0.6)
let signed = magnitude * (2*(v(c5) gt 0.6) - 1)
meas tran code find signed at=1.2u
meas tran done_at when v(done)=0.6 rise=1
wrdata conversion.dat vif vrf
.endc
.end
